* rbias: feedback gate bias, sets R0 of the core's rf_units to 6.67 MOhm

* loop amplifier, a cell of its own so that its loop can be opened at VG
.subckt rbias_amp X Y VG IB VDD VSS
* The pair and mirror are large because their offset is compared with a 140 mV drop,
* where 1.4 mV is 1% of R0.
XMT S IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, about 85 nA
XMPA D1 X S VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=1 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ senses the units, low VT keeps the tail saturated at ss, 1.62 V
XMPB O1 Y S VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=1 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ senses the resistor
XMNA D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 nf=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror load, 85 nA
XMNB O1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 nf=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror output, O1 falls when X is low

* output stage
XMPO VG IB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=7 l=1.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ pull-up, 0.4 uA at tt; high VT for a 70 mV saturation voltage, since VG comes within 0.17 V of VDD at fs, 70 C
XMNO VG O1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=7.5 nf=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pull-down, same size as XMNA
XCC VG O1 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF Miller, crossover near 14 kHz

* wire loads
* Nets inside rbias run about 50 um at 0.17 fF/um of metal 2, and VG another 100 um to the
* core's edge. The wiring inside the core is in its extraction.
CWS S VSS 8.5f
CWD1 D1 VSS 8.5f
CWO1 O1 VSS 8.5f
CWVG VG VSS 25.5f $ 150 um, to the core
.ends rbias_amp

* matched sinks of the unit strings and of the resistor
.subckt rbias_sinks X Y N1 VSS
XMNX X N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7.5 nf=1 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13.4 nA through the units
XMNY Y N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7.5 nf=1 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13.4 nA through the resistor
.ends rbias_sinks

* reference, level shift and resistor
* The core holds two strings of four units from T to X, whose middle must sit at VREF,
* where Mf works: a unit's conductance moves by about 0.7% per mV of its source against
* VWELL. T is therefore held above VREF by XRL, whose current is a fixed multiple of the
* string current from the same reference cells, and whose poly matches XRP. A string's
* middle then sits at VREF whatever the corner, and the VREF line takes only the 54 nA
* of XRL.
.subckt rbias_sense T X Y N1 VG VREF IB VDD VSS
XMREF IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.95 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA reference diode

* reference cells, one into the sink diode and one into T
XMC1 C1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=20 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ about 80 nA a cell, large for a close match with XMS1 and XMS2
XMC2 N1 IB C1 VDD sky130_fd_pr__pfet_01v8 w=14 l=20 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ second half of the cell
XMS1 S1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=20 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ cell into T
XMS2 T IB S1 VDD sky130_fd_pr__pfet_01v8 w=14 l=20 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ cell into T
XMN1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=7.5 nf=1 mult=192 m=192 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, six times a sink, so each sink carries a sixth of a cell

* level shift and the resistor the units are compared with
XRL T VREF VSS sky130_fd_pr__res_high_po_0p35 l=1661 $ R0/4 with four sink currents, T sits one string's half drop above VREF
XRP T Y VSS sky130_fd_pr__res_high_po_0p35 l=13086 $ 2 R0, the two strings in parallel; trimmed so that R0 at ff, 27 C, R high stays near its former 8.0 MOhm
* While VG moves, the units' 4.2 pF of gate feeds the strings and lifts X, which the loop
* takes for a resistance error. The tail settles with the strings' gate charge over their
* transconductance, so the string current is twice what matching alone needs. There is no
* VG to Y capacitor: at this current it costs more phase margin than the tail it saves.

* start-up pull-down
* The supply ramp couples X up to VDD through the pair's gate-to-well capacitance. With
* VG low the units are off and only the 6.7 nA sink would discharge X, holding VG at 0 V
* for a long time. This device pulls X down while VG is low and is cut off in operation,
* where VG sits 0.6 V above X.
XMSU VSS VG X VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off once VG is up

* wire loads
* As in rbias_amp. The two ends of the strings run to the core's edge, and the stacked
* reference cells (C1, S1) share their diffusion.
CWY Y VSS 8.5f
CWN1 N1 VSS 8.5f
CWT T VSS 25.5f $ 150 um, to the core
CWX X VSS 25.5f $ 150 um, to the core
.ends rbias_sense

* The units are the core's: T and X are the ends of its two strings.
.subckt rbias VG T X VREF IB VDD VSS
Xsense T X Y N1 VG VREF IB VDD VSS rbias_sense
Xsinks X Y N1 VSS rbias_sinks
Xamp X Y VG IB VDD VSS rbias_amp $ drives VG so that the units match the resistor
.ends rbias
