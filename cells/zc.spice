* zc: zero-crossing timing comparator and its arming latch
.subckt zc SHOUT HIT TOUT IB VDD VSS

* R_l C_l copy of SHOUT
* C_l is small and R_l large so that the copy hardly loads stage B. With 5 pF on 19 kOhm
* the 150 fC pulse peaked 232 ns after the charge at tt, against 208 ns now.
XRL SHOUT COPY VSS sky130_fd_pr__res_high_po w=1 l=285 $ R_l, 93 kOhm
XCL COPY VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ C_l, 1.0 pF

* bias lines
XRP IB PB VSS sky130_fd_pr__res_high_po_0p35 l=500
XCP VDD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRF IB PF VSS sky130_fd_pr__res_high_po_0p35 l=100
XCF VDD PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* preamplifier, always on
XTAIL TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA
XPS LOAD_S SHOUT TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=96 l=5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XPC LOAD_C COPY TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=96 l=5 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
XRS LOAD_S VSS VSS sky130_fd_pr__res_high_po_0p35 l=220
XRC LOAD_C VSS VSS sky130_fd_pr__res_high_po_0p35 l=220

* slow switch-off of the HIT-switched stages
* A weak pull-up lets SLOW_B rise over a few hundred ns when HIT falls, so the 24 uA of
* the decision stage and the arm comparator die away slowly. Cut off at once, their tails
* kicked SHOUT about 3 mV down through the preamplifier, 0.5% of the 150 fC peak in the
* undershoot. Switch-on stays fast through the wide pull-down.
XSLP SLOW_B HIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA
XSLN SLOW_B HIT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLC VSS SLOW_B VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF

* decision stage, switched on by HIT
XFW FAST SLOW_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFS TAIL_F PF FAST VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 uA
XFK TAIL_F PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA standby
XQS MIRROR LOAD_S TAIL_F TAIL_F sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XQC DECIDE LOAD_C TAIL_F TAIL_F sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMM MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD DECIDE MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR DECIDE SLOW_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HIT buffers
XHBP HIT_B HIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHBN HIT_B HIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHDP HIT_D HIT_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHDN HIT_D HIT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHRC HIT_D HIT_RC VSS sky130_fd_pr__res_high_po_0p35 l=600
XHCC VSS HIT_RC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHLP HIT_LB HIT_RC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHLN HIT_LB HIT_RC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* arm comparator, switched on by HIT
* XKD is 1.8 times wider than XKM, so AOUT rises only once LOAD_C stands about 20 mV
* above LOAD_S (about 4 mV of SHOUT over its copy). A slow drift of SHOUT, as at start-up,
* gives a far smaller difference and never arms the latch. The offset is set in the mirror
* and not in the pair, because a wider pair device kicks its own side harder at switch-on.
XFA TAIL_A PF FAST VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA
XKC AMIRROR LOAD_C TAIL_A TAIL_A sky130_fd_pr__pfet_01v8_lvt w=5.4 l=1 nf=1 ad=1.57 as=1.57 pd=11.38 ps=11.38
XKS AOUT LOAD_S TAIL_A TAIL_A sky130_fd_pr__pfet_01v8_lvt w=5.4 l=1 nf=1 ad=1.57 as=1.57 pd=11.38 ps=11.38
XKM AMIRROR AMIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKD AOUT AMIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XKR AOUT SLOW_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKWP ASWING PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
XKWN ASWING AOUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, SWING high while SHOUT is above its copy
XWP SWING PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA
XWN SWING DECIDE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ZC, gated by HIT_LATE
XHTP HIT_LATE HIT_LB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHTN HIT_LATE HIT_LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHXP HIT_LATE_B HIT_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHXN HIT_LATE_B HIT_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGP1 ZC_B SWING VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGP2 ZC_B HIT_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 ZC_B SWING ZG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN2 ZG HIT_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZP ZC ZC_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XZN ZC ZC_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ZA, high while the difference is past the arming level and HIT_LATE is high
XYP1 ZA1 ASWING VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XYP2 ZA HIT_LATE_B ZA1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XYN1 ZA ASWING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XYN2 ZA HIT_LATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-on hold
* A copy of the reference through 28 long devices in series, about 4 nA, charges 3.4 pF,
* so READY rises about 790 us after the supply ramp (startup_hold_us of the timing bench
* at tt, ss and ff), after SHOUT and VG have settled. Until then SHOUT swings like a pulse
* and drifts over VTH with HIT high, so both latches are held clear. XPSN snaps PORC to
* VDD once READY_B falls, so the slow ramp crosses the inverter only once and leaves no
* current at idle.
XPT1 PT1 PF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT2 PT2 PF PT1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT3 PT3 PF PT2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT4 PT4 PF PT3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT5 PT5 PF PT4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT6 PT6 PF PT5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT7 PT7 PF PT6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT8 PT8 PF PT7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT9 PT9 PF PT8 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT10 PT10 PF PT9 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT11 PT11 PF PT10 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT12 PT12 PF PT11 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT13 PT13 PF PT12 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT14 PT14 PF PT13 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT15 PT15 PF PT14 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT16 PT16 PF PT15 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT17 PT17 PF PT16 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT18 PT18 PF PT17 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT19 PT19 PF PT18 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT20 PT20 PF PT19 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT21 PT21 PF PT20 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT22 PT22 PF PT21 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT23 PT23 PF PT22 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT24 PT24 PF PT23 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT25 PT25 PF PT24 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT26 PT26 PF PT25 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT27 PT27 PF PT26 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPT28 PORC PF PT27 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPK VSS PORC VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPSN PORC READY_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPIP READY_B PORC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPIN READY_B PORC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRP READY READY_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPRN READY READY_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* arm latch: set while HIT and ZA are high, cleared while HIT or READY is low
XAS1 ARM_B HIT_D AS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAS2 AS ZA AS3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAS3 AS3 READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAR ARM_B HIT_D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAP ARM_B READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAIP ARM ARM_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAIN ARM ARM_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAKP ARM_B ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAKN ARM_B ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output latch: set when ZC falls while armed, cleared while HIT or READY is low
XTS1 TOUT_B HIT_D TS1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTS2 TS1 ARM TS2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTS3 TS2 ZC_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTR TOUT_B HIT_D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTP TOUT_B READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTIP TOUT_K TOUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTIN TOUT_K TOUT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTKP TOUT_B TOUT_K VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTKN TOUT_B TOUT_K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
XOP TOUT TOUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON TOUT TOUT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
* Analog nets run about 40 um and the latches' nets about 15 um, at 0.17 fF/um of metal 2.
* Series devices share their diffusion, so the nodes inside a stack (ZG, ZA1, AS, AS3, TS1,
* TS2 and the hold's PT1 to PT27) carry no wire.
CWCOPY COPY VSS 6.8f
CWPB PB VSS 6.8f
CWPF PF VSS 6.8f
CWTAIL TAIL VSS 6.8f
CWLOAD_S LOAD_S VSS 6.8f
CWLOAD_C LOAD_C VSS 6.8f
CWSLOW_B SLOW_B VSS 6.8f
CWFAST FAST VSS 6.8f
CWTAIL_F TAIL_F VSS 6.8f
CWMIRROR MIRROR VSS 6.8f
CWDECIDE DECIDE VSS 6.8f
CWTAIL_A TAIL_A VSS 6.8f
CWAMIRROR AMIRROR VSS 6.8f
CWAOUT AOUT VSS 6.8f
CWASWING ASWING VSS 6.8f
CWSWING SWING VSS 6.8f
CWHIT_B HIT_B VSS 2.55f
CWHIT_D HIT_D VSS 2.55f
CWHIT_RC HIT_RC VSS 2.55f
CWHIT_LB HIT_LB VSS 2.55f
CWHIT_LATE HIT_LATE VSS 2.55f
CWHIT_LATE_B HIT_LATE_B VSS 2.55f
CWZC_B ZC_B VSS 2.55f
CWZC ZC VSS 2.55f
CWZA ZA VSS 2.55f
CWPORC PORC VSS 2.55f
CWREADY_B READY_B VSS 2.55f
CWREADY READY VSS 2.55f
CWARM_B ARM_B VSS 2.55f
CWARM ARM VSS 2.55f
CWTOUT_B TOUT_B VSS 2.55f
CWTOUT_K TOUT_K VSS 2.55f
CWTOUT TOUT VSS 10.2f $ 60 um, to the pin
.ends zc
