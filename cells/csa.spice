* csa: folded-cascode charge amplifier, PMOS input, the devices of the drawn core
.subckt csa IN OUT VBN VBP VCN VCP VDD VSS

* input pair side
XM1 F IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.95 nf=1 mult=64 m=64 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input, 160 uA, 2.5 uA per unit like the VREF replica, VSG 0.956 V at fs, 70 C

* fold sink
XMSK F VBN SK VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=38 m=38 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fold sink, 190 uA
XRSK SK VSS VSS sky130_fd_pr__res_high_po_5p73 l=12 $ 750 Ohm, a 38th of the reference resistor in csa_bias, sink gm 0.93 mS, 0.4 of M1's

* load
XMPL P VBP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 mult=6 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ load, 28 uA, gm near a sixth of M1's

* cascodes
XMPC OUT VCP P VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 mult=3 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 28 uA, weak inversion, three units split the headroom with the load
XMNC OUT VCN F VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 mult=2 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 28 uA, isolates OUT from the fold node

* output load
* Sets the closed-loop rise near 100 ns with the pole-zero network on OUT, because
* the rise is one of the three shaping poles.
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF
.ends csa
