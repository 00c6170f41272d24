* bias: reference mirrors, VREF and VWELL replicas
.subckt bias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD VSS

* NMOS reference, 10 uA in four units
* IBIAS itself is the cascode gate line. The resistor drop holds it about 0.27 V above NGATE,
* so the mirror units sit just out of triode and every sink holds its current down to 0.3 V.
XRN IBIAS NGATE VSS sky130_fd_pr__res_high_po_0p35 l=26 $ 27 kOhm, cascode gate offset
XNRC1 NGATE IBIAS NREF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference cascode, 2.5 uA
XNRC2 NGATE IBIAS NREF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference cascode, 2.5 uA
XNRC3 NGATE IBIAS NREF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference cascode, 2.5 uA
XNRC4 NGATE IBIAS NREF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ reference cascode, 2.5 uA
XNRB1 NREF NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA, gm/ID 10
XNRB2 NREF NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA, gm/ID 10
XNRB3 NREF NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA, gm/ID 10
XNRB4 NREF NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA, gm/ID 10

* 5 uA sinks, two units each
XN1C1 IBP_CSA IBIAS N1 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IBP_CSA
XN1C2 IBP_CSA IBIAS N1 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IBP_CSA
XN1B1 N1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN1B2 N1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN2C1 IB_RB IBIAS N2 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_RB
XN2C2 IB_RB IBIAS N2 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_RB
XN2B1 N2 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN2B2 N2 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN3C1 IB_SA IBIAS N3 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_SA
XN3C2 IB_SA IBIAS N3 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_SA
XN3B1 N3 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN3B2 N3 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN4C1 IB_SB IBIAS N4 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_SB
XN4C2 IB_SB IBIAS N4 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_SB
XN4B1 N4 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN4B2 N4 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN5C1 IB_BL IBIAS N5 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_BL
XN5C2 IB_BL IBIAS N5 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_BL
XN5B1 N5 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN5B2 N5 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN6C1 IB_DISC IBIAS N6 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_DISC
XN6C2 IB_DISC IBIAS N6 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, IB_DISC
XN6B1 N6 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN6B2 N6 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA

* 5 uA into the PMOS reference
XN7C1 PCAS IBIAS N7 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, PCAS
XN7C2 PCAS IBIAS N7 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode, PCAS
XN7B1 N7 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA
XN7B2 N7 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA

* PMOS reference, PCAS is the cascode gate line
XRP PGATE PCAS VSS sky130_fd_pr__res_high_po_0p35 l=52 $ 53 kOhm, 0.27 V at 5 uA
XPRB PREF PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror, 5 uA, gm/ID 5
XPRC PGATE PCAS PREF VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference cascode

* 5 uA source into the csa
XP1B P1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror, 5 uA
XP1C IBN_CSA PCAS P1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, IBN_CSA

* VREF replica, one M1 finger at 2.5 uA
XVREF VREF VREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.95 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of one M1 finger
XN8C VREF IBIAS N8 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
XN8B N8 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA

* VWELL replica, same device and current
XVWELL VWELL VWELL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.95 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of one M1 finger
XN9C VWELL IBIAS N9 VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
XN9B N9 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror unit, 2.5 uA

* decoupling
* PMOS gate oxide in accumulation (well and diffusions on VSS) keeps close to full Cox
* even at ss, where VREF is only 0.54 V and an NMOS would not invert.
* 3 x 1000 um2 per node gives 23.5 pF at tt.
XCR1 VSS VREF VSS VSS sky130_fd_pr__pfet_01v8 w=100 l=10 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ VREF decoupling
XCR2 VSS VREF VSS VSS sky130_fd_pr__pfet_01v8 w=100 l=10 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ VREF decoupling
XCR3 VSS VREF VSS VSS sky130_fd_pr__pfet_01v8 w=100 l=10 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ VREF decoupling
XCW1 VSS VWELL VSS VSS sky130_fd_pr__pfet_01v8 w=100 l=10 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ VWELL decoupling
XCW2 VSS VWELL VSS VSS sky130_fd_pr__pfet_01v8 w=100 l=10 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ VWELL decoupling
XCW3 VSS VWELL VSS VSS sky130_fd_pr__pfet_01v8 w=100 l=10 nf=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 $ VWELL decoupling

* wire loads
* Nets inside the block run about 40 um at 0.17 fF/um of metal 2. The block sits below the
* core and the shaper, and each line's run to the blocks it feeds is given beside it. The
* nodes between a mirror unit and its cascode alone (P1, PREF, N8, N9) are shared diffusion.
CWNGATE NGATE VSS 6.8f
CWNREF NREF VSS 6.8f
CWN1 N1 VSS 6.8f
CWN2 N2 VSS 6.8f
CWN3 N3 VSS 6.8f
CWN4 N4 VSS 6.8f
CWN5 N5 VSS 6.8f
CWN6 N6 VSS 6.8f
CWN7 N7 VSS 6.8f
CWPCAS PCAS VSS 6.8f
CWPGATE PGATE VSS 6.8f
CWIBIAS IBIAS VSS 8.5f $ 50 um, from the pin
CWVREF VREF VSS 76.5f $ 450 um, to rbias, both shaper stages and the VBL follower
CWVWELL VWELL VSS 25.5f $ 150 um, to the core's well
CWIBN_CSA IBN_CSA VSS 59.5f $ 350 um, round the core to csa_bias
CWIBP_CSA IBP_CSA VSS 59.5f $ 350 um, round the core to csa_bias
CWIB_RB IB_RB VSS 42.5f $ 250 um, to rbias
CWIB_SA IB_SA VSS 25.5f $ 150 um, to stage A
CWIB_SB IB_SB VSS 25.5f $ 150 um, to stage B
CWIB_BL IB_BL VSS 8.5f $ 50 um, to the VBL follower
CWIB_DISC IB_DISC VSS 42.5f $ 250 um, to the discriminator and the timing path
.ends bias
