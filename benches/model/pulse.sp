cairn-shaper model block run: the channel's 150 fC and 15 fC pulses with 5 nA, and 15 fC with no leakage
.include benches/fixture.spice
.param q=150f
.csparam t_charge={t_charge}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout) v(xdut.csaout)
print t_charge > pulse.val
tran 10n 10u
wrdata pulse_large.txt v(shout) v(xdut.csaout)
alterparam q = 15f
reset
tran 10n 10u
wrdata pulse_leak.txt v(shout) v(xdut.csaout)
alterparam leak = 0
reset
tran 10n 10u
wrdata pulse_small.txt v(shout) v(xdut.csaout)
.endc
.end
