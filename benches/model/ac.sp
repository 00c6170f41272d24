cairn-shaper model block run: small-signal transfer of each stage with its real source and load
.include cells/pznet.spice
.include cells/rbias.spice
.include cells/core.spice
.include cells/frontend.spice
.include cells/shaper.spice
.include cells/zc.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
rbias_source VDD IBIAS 10meg
cdetector IN 0 14p
icharge IN 0 dc 0 ac 1
ileak IN 0 5n

* the channel from its blocks, with an ammeter at the shaper input
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD 0 frontend
xrbias VG RBT RBX VREF IB_RB VDD 0 rbias
vyprobe Y YS dc 0
xshaper YS SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xblbuf VREF VBL VBL IB_BL VDD 0 ota
xdisc SHOUT VTH HIT IB_DISC VDD 0 disc
xzc SHOUT HIT TOUT IB_DISC VDD 0 zc $ the timing path on SHOUT beside the discriminator
xtout_load TOUT 0 0 VDD VDD TOUT_B sky130_fd_sc_hd__inv_1
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
vthreshold VTH_SET VBL 25m
rthreshold VTH_SET VTH 1k
cshout SHOUT 0 1p
xhit_load HIT 0 0 VDD VDD HIT_B sky130_fd_sc_hd__inv_1
cvbl VBL 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idle_csaout = v(csaout)
let idle_in = v(in)
let idle_shout = v(shout)
let gate = v(vg)
let source = v(vref)
let well = v(vwell)
print idle_csaout > levels.val
print idle_in >> levels.val
print idle_shout >> levels.val
print gate >> levels.val
print source >> levels.val
print well >> levels.val

ac dec 40 100 1g
wrdata ac.txt v(csaout) i(vyprobe) v(sa) v(shout)
.endc
.end
