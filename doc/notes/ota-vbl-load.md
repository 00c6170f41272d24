# VBL buffer cannot source a 100 kOhm load at 10 uA

With 2.5 uA in the tail and 2.5 uA in the output source (10 uA with the reference) the follower pulled VBL down by 495 mV when 100 kOhm went to VSS (vbl.sh, schematic simulation at tt). The NMOS second stage can only sink, and the load needs VBL/100 kOhm, up to 10.8 uA at fs/70C/1.98V where VREF is 1.08 V. The VBL instance therefore runs its output source at 15 uA, 22.5 uA in all, which keeps 4 uA in the NMOS at that corner. Offsets with the load to VSS or VDD are now -0.45 mV and +0.34 mV at tt, and the loop phase margin is 64 degrees or more for every load at all five corners. If the VBL pin only ever sees the load to VDD or no resistor, iout=2.5 would save 12.5 uA. It then holds VBL within 3 mV, but with 5 pF alone the phase margin falls to 59 degrees at tt, so Cc would have to grow.
