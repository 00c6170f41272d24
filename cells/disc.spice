* disc: continuous-time discriminator with hysteresis
.subckt disc INP INN HIT IB VDD VSS

* reference and tail
XREF IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA diode, gm/ID 9
XTAIL TAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 7.5 uA tail

* input pair
* The pair sits in its own well tied to TAIL. Without body effect the tail keeps 0.4 V
* or more at every corner, with VTH as close as 0.91 V below VDD at ff.
XINP A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ gm/ID 16, sets offset sigma 1.0 mV
XINN B INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=100 l=2.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58 $ gm/ID 16

* diode loads
XLA A A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 7.6, half the pair's gm
XLB B B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 7.6

* cross-coupled loads
* The width ratio to the diodes (1.047) sets the hysteresis, about 0.5 mV per 0.005.
XXA A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.57 l=6 nf=1 ad=0.455 as=0.455 pd=3.72 ps=3.72 $ positive feedback
XXB B A VSS VSS sky130_fd_pr__nfet_01v8 w=1.57 l=6 nf=1 ad=0.455 as=0.455 pd=3.72 ps=3.72 $ positive feedback

* gain stage
XGA C A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a third of XLA, 1.3 uA at rest
XGB D B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls D low on a hit
XPC C C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XPD D C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls D high at rest

* output inverter
XOP HIT D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inv_1
XON HIT D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls HIT low at rest

* wire loads
* Nets inside the block run about 20 um at 0.17 fF/um of metal 2, and the two runs to the
* channel's pins are given beside them.
CWTAIL TAIL VSS 3.4f
CWA A VSS 3.4f
CWB B VSS 3.4f
CWC C VSS 3.4f
CWD D VSS 3.4f
CWINN INN VSS 17f $ 100 um, from the VTH pin
CWHIT HIT VSS 27.2f $ 160 um, to the timing path and the pin
.ends disc
