cairn-shaper model block run: the front end's current into a held shaper input, at 15 to 250 fC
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
.param q=15f
icharge IN 0 pulse(0 {q/2n} 1u 0.5n 0.5n 1.5n 1)
ileak IN 0 5n

* Y is held at its own operating point by 1 uF, so the network's current is measured
* into a virtual ground that does not move; the shaper only sets the DC level of Y
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD 0 frontend
xrbias VG RBT RBX VREF IB_RB VDD 0 rbias
vyprobe Y YS dc 0
chold YS 0 1u
xshaper YS SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xblbuf VREF VBL VBL IB_BL VDD 0 ota
xdisc SHOUT VTH HIT IB_DISC VDD 0 disc
xzc SHOUT HIT TOUT IB_DISC VDD 0 zc $ the timing path on SHOUT beside the discriminator
xtout_load TOUT 0 0 VDD VDD TOUT_B sky130_fd_sc_hd__inv_1
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
vthreshold VTH_SET VBL 25m
rthreshold VTH_SET VTH 1k
cshout SHOUT 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vyprobe) v(csaout)
let charges = vector(6)
let charges[0] = 15e-15
let charges[1] = 50e-15
let charges[2] = 100e-15
let charges[3] = 150e-15
let charges[4] = 200e-15
let charges[5] = 250e-15
foreach index 1 2 3 4 5 6
  let charge = charges[$index - 1]
  alterparam q = $&charge
  reset
  tran 1n 3u
  wrdata frontend_{$index}.txt i(vyprobe) v(csaout)
  print charge > frontend_{$index}.val
end
.endc
.end
