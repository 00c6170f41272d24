# VBL buffer cannot source a 100 kOhm load at 10 uA

With 2.5 uA in the tail and 2.5 uA in the output source (10 uA with the reference) the follower pulled VBL down by 495 mV when 100 kOhm went to VSS (vbl.sh, schematic simulation at tt). The NMOS second stage can only sink, and the load needs VBL/100 kOhm, up to 10.8 uA at fs/70C/1.98V where VREF is 1.08 V. The VBL instance therefore runs its output source at 15 uA, 22.5 uA in all, which keeps 4 uA in the NMOS at that corner. Offsets with the load to VSS or VDD are now -0.45 mV and +0.34 mV at tt, and the loop phase margin is 64 degrees or more for every load at all five corners. If the VBL pin only ever sees the load to VDD or no resistor, iout=2.5 would save 12.5 uA. It then holds VBL within 3 mV, but with 5 pF alone the phase margin falls to 59 degrees at tt, so Cc would have to grow.

## Load specified as a threshold input

The VBL pin now only drives a threshold input, specified as at least 1 MOhm and up to 5 pF, so the 15 uA output source is no longer needed. With iout=2.5 the output pole (gm5 over 5 pF) sat at the loop crossover and the margin was 22 degrees at tt with 5 pF (Tian injection in the whole channel, which reads lower than the follower bench of the first note). Raising Rz alone to 98 kOhm gave 60 degrees at tt but 50 degrees at ff with 1 MOhm to VSS. The buffer now runs iout=5 with lrz=250 (82 kOhm): 75 to 89 degrees at tt, 82 to 85 at ss and 63.5 to 84 at ff over 5 pF alone, 5 pF with 1 MOhm to VSS or VDD, and 2 pF alone. It draws 12.5 uA instead of 22.5 uA. VBL sits 0.9 mV above VREF on average (20 mismatch seeds at tt, sigma 1.1 mV).
