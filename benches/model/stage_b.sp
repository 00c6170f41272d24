cairn-shaper model block run: shaper stage B driven by a recorded SA waveform through its own input resistor
.include cells/pznet.spice
.include cells/core.spice
.include cells/frontend.spice
.include cells/rbias.spice
.include cells/shaper.spice
.include cells/zc.spice

* cairn_shaper.modelbench puts the recorded SA in front of these lines (vsa SA 0 pwl) and sets
* the pile-up run's charges, its t_charge and the stop time
.csparam stop={stop}
vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
rbias_source VDD IBIAS 10meg
cdetector IN 0 14p
ifirst IN 0 pulse(0 {first/2n} {t_charge} 0.5n 0.5n 1.5n 1)
isecond IN 0 pulse(0 {second/2n} {t_charge + delay} 0.5n 0.5n 1.5n 1)
ileak IN 0 5n

* The same blocks and charges as the pile-up run, with SA held by its recorded waveform. Stage B
* then sees R_in driven as in the channel, with its own load. The charges are repeated because
* stage A's input pair couples Y's swing into VREF, which stage B takes as its reference: with
* the front end idle, Y swings 100 mV further and VREF's 1.6 mV step takes 1.5 % off the peak.
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD 0 frontend
xrbias VG RBT RBX VREF IB_RB VDD 0 rbias
xshaper Y SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
cshout SHOUT 0 1p

* stage B's own load, as in the pile-up run
xblbuf VREF VBL VBL IB_BL VDD 0 ota
xdisc SHOUT VTH HIT IB_DISC VDD 0 disc
xzc SHOUT HIT TOUT IB_DISC VDD 0 zc $ the timing path on SHOUT beside the discriminator
xtout_load TOUT 0 0 VDD VDD TOUT_B sky130_fd_sc_hd__inv_1
vthreshold VTH_SET VBL 25m
rthreshold VTH_SET VTH 1k
xhit_load HIT 0 0 VDD VDD HIT_B sky130_fd_sc_hd__inv_1
cvbl VBL 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout)
tran 10n $&stop
wrdata stage_b.txt v(shout)
.endc
.end
