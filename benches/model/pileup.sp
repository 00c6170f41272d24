cairn-shaper model block run: the core loaded by shaper stage A with Y free, one charge from idle or a second one after it
.include cells/pznet.spice
.include cells/core.spice
.include cells/frontend.spice
.include cells/rbias.spice
.include cells/shaper.spice
.include cells/zc.spice

* cairn_shaper.modelbench sets first, second, delay and t_charge for each run
.csparam t_charge={t_charge}
.csparam charge={first}
.csparam added={second}
.csparam gap={delay}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
rbias_source VDD IBIAS 10meg

* detector: 14 pF, two 2 ns charge pulses and the 5 nA leakage
cdetector IN 0 14p
ifirst IN 0 pulse(0 {first/2n} {t_charge} 0.5n 0.5n 1.5n 1)
isecond IN 0 pulse(0 {second/2n} {t_charge + delay} 0.5n 0.5n 1.5n 1)
ileak IN 0 5n

* core with its bias lines and its next stage, as in the core bench
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD 0 frontend
xrbias VG RBT RBX VREF IB_RB VDD 0 rbias
xshaper Y SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
cshout SHOUT 0 1p

* stage B's own load: 1 pF and the discriminator on SHOUT, whose kick-back as it fires
* adds close to 1 % to a 100 fC peak, and the VBL follower that sets its threshold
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
save v(sa) v(csaout) v(shout) v(y)
tran 10n 13u
wrdata pileup.txt v(sa) v(csaout) v(shout) v(y)
print t_charge > pileup.val
print charge >> pileup.val
print added >> pileup.val
print gap >> pileup.val
.endc
.end
