cairn-shaper model block run: the core loaded by shaper stage A with Y free, 100 fC from idle and on a raised CSA
.include cells/pznet.spice
.include cells/core.spice
.include cells/frontend.spice
.include cells/rbias.spice
.include cells/shaper.spice
.include cells/zc.spice

.param first=100f second=0 delay=1u t_charge=2u
.csparam t_charge={t_charge}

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
print t_charge > pileup.val

* single pulses from idle where the second charge is 0, else 100 fC after the first
let firsts = vector(13)
let seconds = vector(13)
let delays = vector(13)
let firsts[0] = 100e-15
let seconds[0] = 0e-15
let delays[0] = 1e-6
let firsts[1] = 100e-15
let seconds[1] = 100e-15
let delays[1] = 0.4e-6
let firsts[2] = 100e-15
let seconds[2] = 100e-15
let delays[2] = 1e-6
let firsts[3] = 100e-15
let seconds[3] = 100e-15
let delays[3] = 2e-6
let firsts[4] = 100e-15
let seconds[4] = 100e-15
let delays[4] = 4e-6
let firsts[5] = 100e-15
let seconds[5] = 100e-15
let delays[5] = 8e-6
let firsts[6] = 250e-15
let seconds[6] = 0e-15
let delays[6] = 1e-6
let firsts[7] = 250e-15
let seconds[7] = 100e-15
let delays[7] = 1e-6
let firsts[8] = 250e-15
let seconds[8] = 100e-15
let delays[8] = 4e-6
let firsts[9] = 250e-15
let seconds[9] = 100e-15
let delays[9] = 8e-6
let firsts[10] = 15e-15
let seconds[10] = 0e-15
let delays[10] = 1e-6
let firsts[11] = 150e-15
let seconds[11] = 0e-15
let delays[11] = 1e-6
let firsts[12] = 100e-15
let seconds[12] = 100e-15
let delays[12] = 0.2e-6
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13
  let charge = firsts[$index - 1]
  let added = seconds[$index - 1]
  let gap = delays[$index - 1]
  alterparam first = $&charge
  alterparam second = $&added
  alterparam delay = $&gap
  reset
  tran 10n 13u
  wrdata pileup_{$index}.txt v(sa) v(csaout) v(shout) v(y)
  print charge > pileup_{$index}.val
  print added >> pileup_{$index}.val
  print gap >> pileup_{$index}.val
end
.endc
.end
