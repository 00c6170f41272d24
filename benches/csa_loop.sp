cairn-shaper csa loop: loop gain at the CSA output, with Cf, Mf, the PZ network and the 14 pF detector
.include cells/pznet.spice
.include cells/rbias.spice
.include cells/shaper.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
rbias_source VDD IBIAS 10meg
cdetector IN 0 14p
ileak IN 0 5n

* the channel, with the core opened between the CSA output and its network
xcsa IN OUT_AMP IBN_CSA IBP_CSA VDD 0 csa
vprobe OUT OUT_AMP dc 0 ac 1
iprobe 0 OUT_AMP dc 0 ac 0
xnet IN OUT Y VG VWELL VDD 0 pznet
xrbias VG VREF VWELL IB_RB VDD 0 rbias
xshaper Y SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xblbuf VREF VBL VBL IB_BL VDD 0 ota
xdisc SHOUT VTH HIT IB_DISC VDD 0 disc
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
vthreshold VTH VBL 25m
cshout SHOUT 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let tv = -v(out_amp) / v(out)
wrdata csa_v.txt tv
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let ib = -i(vprobe)
let ti = (1 - ib) / ib
wrdata csa_i.txt ti
.endc
.end
