cairn-shaper pulse: 150 fC full scale with 5 nA leakage, 75 us for the CSA to return
.include benches/fixture.spice
.param q=150f t_charge=5u leak=5n
.csparam t_charge={t_charge}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout) v(xdut.csaout) v(xdut.y) v(xdut.vref) v(xdut.vwell)
tran 10n 80u
wrdata pulse.txt v(shout) v(xdut.csaout) v(xdut.y) v(xdut.vref) v(xdut.vwell)
print t_charge > stimulus.txt
.endc
.end
