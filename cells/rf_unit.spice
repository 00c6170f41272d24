* rf_unit: NMOS feedback resistor unit, six long devices in series
.subckt rf_unit A B G W
* L stays below 8 um because the W=0.42, L>=8 bin fails parameter checking at ss
XM1 A G n1 W sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.5 of 45 um, R0 near 6.7 MOhm at VG from rbias (7.2 MOhm at tt in the rbias_loop bench)
XM2 n1 G n2 W sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.5 of 45 um
XM3 n2 G n3 W sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.5 of 45 um
XM4 n3 G n4 W sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.5 of 45 um
XM5 n4 G n5 W sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.5 of 45 um
XM6 n5 G B W sky130_fd_pr__nfet_01v8 w=0.42 l=7.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 7.5 of 45 um
.ends rf_unit
