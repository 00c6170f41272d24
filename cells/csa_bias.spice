* csa_bias: references and filtered gate lines of the csa, kept schematic
.subckt csa_bias IBN IBP VBN VBP VCN VCP VDD VSS

* fold sink reference and its gate filter
XMNR IBN IBN SR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode, 5 uA
XRNR SR VSS VSS sky130_fd_pr__res_high_po_1p41 l=123 $ 28.5 kOhm, one unit of the sink degeneration
XRFN IBN VBN VSS sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 MOhm
XCFN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 mult=16 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 45 pF, corner near 1.8 kHz

* load reference and its gate filter
XMPR IBP IBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference diode, 5 uA
XRFP IBP VBP VSS sky130_fd_pr__res_high_po_0p35 l=2000 $ 2 MOhm
XCFP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 mult=8 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 22 pF to VDD, corner near 3.6 kHz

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

* wire loads of the filtered lines
* Each line runs from its filter capacitor to the edge of the drawn core, about 200 um
* of metal 2 at 0.17 fF/um. The wiring inside the core is in its extraction.
CWBN VBN VSS 35f
CWBP VBP VSS 35f
CWCN VCN VSS 35f
CWCP VCP VSS 35f
.ends csa_bias
