* csa: folded-cascode charge amplifier, PMOS input
.subckt csa IN OUT IBN IBP VDD VSS

* input pair side
XM1 F IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.95 nf=1 mult=64 m=64 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input, 160 uA, 2.5 uA per unit like the VREF replica, VSG 0.956 V at fs, 70 C

* fold sink and its reference
XMNR IBN IBN SR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode, 5 uA
XRNR SR VSS VSS sky130_fd_pr__res_high_po_1p41 l=123 $ 28.5 kOhm, one unit of the sink degeneration
XMSK F VBN SK VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=38 m=38 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink, 190 uA
XRSK SK VSS VSS sky130_fd_pr__res_high_po_5p73 l=12 $ 750 Ohm, a 38th of the reference resistor, sink gm 0.93 mS, 0.4 of M1's

* sink gate filter
XRFN IBN VBN VSS sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 MOhm
XCFN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 mult=16 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 45 pF, corner near 1.8 kHz

* load and its reference
XMPR IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference diode, 5 uA
XMPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ load, 28 uA, gm near a sixth of M1's

* load gate filter
XRFP IBP VBP VSS sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 MOhm
XCFP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 mult=8 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 22 pF to VDD, corner near 3.6 kHz

* cascodes
XMPC OUT VCP P VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 mult=3 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 28 uA, weak inversion, three units split the headroom with the load
XMNC OUT VCN F VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 28 uA, isolates OUT from the fold node

* output load
* Sets the closed-loop rise near 100 ns with the pole-zero network on OUT, because
* the rise is one of the three shaping poles.
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF

* cascode gate bias
XMCN1 VCNR IBP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA
XMCN2 VCNR VCNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=5 nf=1 ad=0.133 as=0.133 pd=1.5 ps=1.5 $ sets VCN, fold node near 0.35 V
XMCP1 VCPR IBN SC VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA
XRCP SC VSS VSS sky130_fd_pr__res_high_po_1p41 l=246 $ 57 kOhm, halves the copy current
XMCP2 VCPR VCPR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets VCP, load drain near VDD-0.15 V

* cascode gate filters
* The fold node carries the drain capacitance of M1, so noise on VCN and VCP
* reaches the output through the cascodes and must be filtered too.
XRFCN VCNR VCN VSS sky130_fd_pr__res_high_po_0p35 l=1000 $ 1 MOhm
XCFCN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 11 pF, corner near 14 kHz
XRFCP VCPR VCP VSS sky130_fd_pr__res_high_po_0p35 l=1000 $ 1 MOhm
XCFCP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 mult=4 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 11 pF to VDD, corner near 14 kHz
.ends csa
