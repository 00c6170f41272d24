cairn-shaper core: replica residual at SA after 15 and 150 fC, core loaded by shaper stage A
.include cells/pznet.spice
.include cells/core.spice
.include cells/frontend.spice
.include cells/rbias.spice
.include cells/shaper.spice

.param q=15f t_charge=5u leak=5n
.csparam t_charge={t_charge}

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
rbias_source VDD IBIAS 10meg

* detector: 14 pF, a 2 ns charge pulse and the 5 nA leakage
cdetector IN 0 14p
icharge IN 0 pulse(0 {q/2n} {t_charge} 0.5n 0.5n 1.5n 1)
ileak IN 0 {leak}

* core with its bias lines and its next stage
* Stage B stays in as stage A's own load (R_in into its virtual ground), so SA sees
* what it sees in the channel.
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD 0 frontend
xrbias VG RBT RBX VREF IB_RB VDD 0 rbias
xshaper Y SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
cshout SHOUT 0 1p

* the VBL follower and the discriminator are left out, so their two sinks park on VDD
rpark_bl VDD IB_BL 100k
rpark_disc VDD IB_DISC 100k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sa) v(csaout) v(shout)
let runs = 2
print t_charge > stimulus.txt
print runs >> stimulus.txt
let charges = vector(2)
let charges[0] = 15e-15
let charges[1] = 150e-15
foreach index 1 2
  let charge = charges[$index - 1]
  alterparam q = $&charge
  reset
  tran 10n 20u
  wrdata core_{$index}.txt v(sa) v(csaout) v(shout)
  print charge > core_{$index}.val
end
.endc
.end
