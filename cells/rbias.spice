* rbias: feedback gate bias, sets R0 of one rf_unit to 6.67 MOhm

* loop amplifier, a cell of its own so that its loop can be opened at VG
.subckt rbias_amp X Y VG IB VDD VSS
* The pair and mirror are large because their offset is compared with a 13 mV drop.
XMT S IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, about 0.17 uA
XMPA D1 X S VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=1 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ senses the units, low VT keeps the tail saturated at ss, 1.62 V
XMPB O1 Y S VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=1 mult=2 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ senses the resistor
XMNA D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 nf=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror load, 85 nA
XMNB O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 nf=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror output, O1 falls when X is low

* output stage
XMPO VG IB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS output, about 0.2 uA, sets the start-up slew
XMNO VG O1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 nf=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pull-down, same size as XMNA
XCC VG O1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF Miller, dominant pole below the pole on X
.ends rbias_amp

* units, resistor and their matched sinks
.subckt rbias_sense X Y VG VWELL IB VDD VSS
* The units hang from IB, which XMREF holds at a local copy of VREF, so that the
* comparison currents never load the VREF line.

* the 5 uA reference and VREF copy
XMREF IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.95 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA at the density of M1, so IB sits at VREF

* four units against a poly resistor, equal currents
XMR1 IB X VG VWELL rf_unit $ R0/4 in parallel, 14 mV at 8.5 nA
XMR2 IB X VG VWELL rf_unit $ same
XMR3 IB X VG VWELL rf_unit $ same
XMR4 IB X VG VWELL rf_unit $ same
XRP IB Y VSS sky130_fd_pr__res_high_po_0p35 l=1597 $ R0/4, trimmed for R0 = 6.67 MOhm at tt

* matched sinks
XMC1 N0 IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 25 nA with XMC2
XMC2 N1 IB N0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half of the long copy
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7.5 nf=1 mult=24 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, 24 units
XMNX X N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7.5 nf=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third, through the units
XMNY Y N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7.5 nf=1 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third, through the resistor

* start-up pull-down
* The supply ramp couples X up to VDD through the pair's gate-to-well capacitance. With
* VG low the units are off and only 8.5 nA would discharge X, holding VG at 0 V for
* about 90 us. This device pulls X down while VG is low and is cut off in operation,
* where VG sits 0.6 V above X.
XMSU VSS VG X VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off once VG is up
.ends rbias_sense

* VREF is left unconnected, since the sense side makes its own copy.
.subckt rbias VG VREF VWELL IB VDD VSS
Xsense X Y VG VWELL IB VDD VSS rbias_sense
Xamp X Y VG IB VDD VSS rbias_amp $ drives VG so that the units match the resistor
.ends rbias
