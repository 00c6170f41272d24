cairn-shaper small pulse: 15 fC with no leakage, where the feedback units stay linear
.include benches/fixture.spice
.param q=15f t_charge=5u leak=0
.csparam t_charge={t_charge}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout)
tran 10n 30u
wrdata pulse_small.txt v(shout)
print t_charge > stimulus.txt
.endc
.end
