cairn-shaper shaper loop: loop gain of stage A, stage B and the VBL buffer, each opened at its output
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
ileak IN 0 5n

* the channel, with every OTA output opened by a probe
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD 0 frontend
xrbias VG RBT RBX VREF IB_RB VDD 0 rbias
xamps VREF Y INB SA_AMP SHOUT_AMP IB_SA IB_SB VDD 0 shaper_amps
xnet Y SA INB SHOUT 0 shaper_net
vprobe_a SA SA_AMP dc 0 ac 0
iprobe_a 0 SA_AMP dc 0 ac 0
vprobe_b SHOUT SHOUT_AMP dc 0 ac 0
iprobe_b 0 SHOUT_AMP dc 0 ac 0
xblbuf VREF VBL VBL_AMP IB_BL VDD 0 ota
vprobe_l VBL VBL_AMP dc 0 ac 0
iprobe_l 0 VBL_AMP dc 0 ac 0
xdisc SHOUT VTH HIT IB_DISC VDD 0 disc
xzc SHOUT HIT TOUT IB_DISC VDD 0 zc
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
vthreshold VTH_SET VBL 25m
rthreshold VTH_SET VTH 1k
cshout SHOUT 0 1p
xhit_load HIT 0 0 VDD VDD HIT_B sky130_fd_sc_hd__inv_1
xtout_load TOUT 0 0 VDD VDD TOUT_B sky130_fd_sc_hd__inv_1
* the VBL pin's largest load
cvbl VBL 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter vprobe_a ac = 1
ac dec 20 10 1g
let tv = -v(sa_amp) / v(sa)
wrdata stage_a_v.txt tv
alter vprobe_a ac = 0
alter iprobe_a ac = 1
ac dec 20 10 1g
let ib = -i(vprobe_a)
let ti = (1 - ib) / ib
wrdata stage_a_i.txt ti
alter iprobe_a ac = 0

alter vprobe_b ac = 1
ac dec 20 10 1g
let tv = -v(shout_amp) / v(shout)
wrdata stage_b_v.txt tv
alter vprobe_b ac = 0
alter iprobe_b ac = 1
ac dec 20 10 1g
let ib = -i(vprobe_b)
let ti = (1 - ib) / ib
wrdata stage_b_i.txt ti
alter iprobe_b ac = 0

alter vprobe_l ac = 1
ac dec 20 10 1g
let tv = -v(vbl_amp) / v(vbl)
wrdata buffer_v.txt tv
alter vprobe_l ac = 0
alter iprobe_l ac = 1
ac dec 20 10 1g
let ib = -i(vprobe_l)
let ti = (1 - ib) / ib
wrdata buffer_i.txt ti
.endc
.end
