cairn-shaper gain: 75 fC, shaped peak per femtocoulomb
.include benches/fixture.spice
.param q=75f t_charge=2u leak=0
.csparam t_charge={t_charge}
.csparam charge={q}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout)
tran 10n 3.5u
wrdata gain.txt v(shout)
print t_charge > stimulus.txt
print charge >> stimulus.txt
.endc
.end
