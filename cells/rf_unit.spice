* rf_unit: NMOS feedback resistor unit, ten long lvt devices in series
.subckt rf_unit A B G W
* The length is set by the gate headroom at fs, 70 C, 1.98 V with R low, where R0 asks
* for the most overdrive: 150 um leaves VG 0.17 V below VDD there and carries 10.9 nA
* with 0.5 V across it at sf, 0 C, 1.62 V with R high.
XM1 A G n1 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um, low VT for overdrive under VDD
XM2 n1 G n2 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM3 n2 G n3 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM4 n3 G n4 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM5 n4 G n5 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM6 n5 G n6 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM7 n6 G n7 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM8 n7 G n8 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM9 n8 G n9 W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
XM10 n9 G B W sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 15 of 150 um
.ends rf_unit
