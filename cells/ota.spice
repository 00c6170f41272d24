* ota: two-stage Miller OTA, pfet_01v8_lvt input pair
.subckt ota INP INN OUT IB VDD VSS itail=2.5 iout=5 wp=80 lp=4 lload=6 wlu=0.2 wlo=0 wcc=30 lrz=250 lrf=500 wcf=20 lout=130

* Defaults are the VBL follower, which drives a threshold input of at least 1 MOhm and 2 to 5 pF.
* itail and iout are in uA and set widths directly, because the kit's
* mult= only scales the mismatch term and leaves the current alone.
* wlu is the W/L per uA of the NMOS mirror load and, unless wlo is given, of the
* second-stage NMOS (equal density, no systematic offset). wlo > 0 sizes the
* second stage on its own, for a lower saturation voltage at the cost of a small
* systematic offset.
* lrf and wcf size the RC low-pass between the reference diode and the tail and
* output sources (about 0.5 MOhm and 1.6 pF at the defaults, a corner near 200 kHz).

* bias mirror
* The diode's gate reaches the tail and output sources through an RC low-pass, so that the
* current noise of the bias line and of the diode stays out of the signal band.
XMR IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA reference, gm/ID 8.5, IB near VDD-0.7 V
XRF IB PB VSS sky130_fd_pr__res_high_po_0p35 l={lrf} $ gate filter resistor, about 1 kOhm per um
XCF VDD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wcf} l=10 nf=1 ad={0.29*wcf} as={0.29*wcf} pd={2*wcf+0.58} ps={2*wcf+0.58} $ gate filter capacitor, in inversion
XMT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={1.6*itail} l=2 nf=1 ad={0.464*itail} as={0.464*itail} pd={3.2*itail+0.58} ps={3.2*itail+0.58} $ tail, itail uA
XMO OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w={1.6*iout} l=2 nf=1 ad={0.464*iout} as={0.464*iout} pd={3.2*iout+0.58} ps={3.2*iout+0.58} $ output source, iout uA, sets the pull-up slew

* input pair, wells on the tail
XM1 MIR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ area sets the offset, gm/ID 15 to 18
XM2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ matched to XM1

* mirror load, W/L wlu per uA
XM3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w={0.5*wlu*itail*lload} l={lload} nf=1 ad={0.145*wlu*itail*lload} as={0.145*wlu*itail*lload} pd={wlu*itail*lload+0.58} ps={wlu*itail*lload+0.58} $ gm/ID 9, half the pair's, for offset and noise
XM4 X MIR VSS VSS sky130_fd_pr__nfet_01v8 w={0.5*wlu*itail*lload} l={lload} nf=1 ad={0.145*wlu*itail*lload} as={0.145*wlu*itail*lload} pd={wlu*itail*lload+0.58} ps={wlu*itail*lload+0.58} $ matched to XM3

* second stage
XM5 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w={2*(wlo>0?wlo:wlu)*iout} l=2 nf=1 ad={0.58*(wlo>0?wlo:wlu)*iout} as={0.58*(wlo>0?wlo:wlu)*iout} pd={4*(wlo>0?wlo:wlu)*iout+0.58} ps={4*(wlo>0?wlo:wlu)*iout+0.58} $ same current density as XM3, so no systematic offset

* Miller compensation
XCC X ZN sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc} $ Cc, 2 fF/um2
XRZ ZN OUT VSS sky130_fd_pr__res_high_po w=1 l={lrz} $ nulling resistor, 326 Ohm/um plus 260 Ohm

* wire loads
* Nets inside the block run about 30 um at 0.17 fF/um of metal 2. lout is the output's own
* run, 130 um for the follower (30 um in the block and 100 um to the VBL pin); the shaper's
* stages give 30 um and carry the runs of SA and SHOUT in their networks.
CWPB PB VSS 5.1f
CWTAIL TAIL VSS 5.1f
CWMIR MIR VSS 5.1f
CWX X VSS 5.1f
CWZN ZN VSS 5.1f
CWOUT OUT VSS {0.17e-15*lout}
.ends ota
