* ota: two-stage Miller OTA, pfet_01v8_lvt input pair
.subckt ota INP INN OUT IB VDD VSS itail=2.5 iout=15 wp=80 lp=4 lload=6 wcc=30 lrz=100

* Defaults are the VBL follower. The shaper overrides every parameter.
* itail and iout are in uA and set widths directly, because the kit's
* mult= only scales the mismatch term and leaves the current alone.

* bias mirror
XMR IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA reference, gm/ID 8.5, IB near VDD-0.7 V
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={1.6*itail} l=2 nf=1 ad={0.464*itail} as={0.464*itail} pd={3.2*itail+0.58} ps={3.2*itail+0.58} $ tail, itail uA
XMO OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={1.6*iout} l=2 nf=1 ad={0.464*iout} as={0.464*iout} pd={3.2*iout+0.58} ps={3.2*iout+0.58} $ output source, iout uA, sets the pull-up slew

* input pair, wells on the tail
XM1 MIR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ area sets the offset, gm/ID 15 to 18
XM2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matched to XM1

* mirror load, W/L 0.2 per uA
XM3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w={0.1*itail*lload} l={lload} nf=1 ad={0.029*itail*lload} as={0.029*itail*lload} pd={0.2*itail*lload+0.58} ps={0.2*itail*lload+0.58} $ gm/ID 9, half the pair's, for offset and noise
XM4 X MIR VSS VSS sky130_fd_pr__nfet_01v8 w={0.1*itail*lload} l={lload} nf=1 ad={0.029*itail*lload} as={0.029*itail*lload} pd={0.2*itail*lload+0.58} ps={0.2*itail*lload+0.58} $ matched to XM3

* second stage
XM5 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w={0.4*iout} l=2 nf=1 ad={0.116*iout} as={0.116*iout} pd={0.8*iout+0.58} ps={0.8*iout+0.58} $ same current density as XM3, so no systematic offset

* Miller compensation
XCC X ZN sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc} $ Cc, 2 fF/um2
XRZ ZN OUT VSS sky130_fd_pr__res_high_po w=1 l={lrz} $ nulling resistor, 326 Ohm/um plus 260 Ohm
.ends ota
