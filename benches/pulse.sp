cairn-shaper pulse: 150 fC full scale with 5 nA leakage, until the CSA has returned
.include benches/fixture.spice
.param q=150f t_charge=5u leak=5n
.csparam t_charge={t_charge}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout) v(xdut.csaout) v(xdut.y) v(xdut.vref) v(xdut.vwell)

* end once the CSA is back
* The run stops when the CSA output has come within 2 mV of its idle level, a third to a
* half of the 1% recovery band, so the waveform holds the whole recovery and the tail
* after it. A CSA that does not come back runs to 80 us and is reported unrecovered.
op
let csa_idle = v(xdut.csaout)
let csa_stop = csa_idle + 2m
let t_armed = t_charge + 1u
stop when v(xdut.csaout) < $&csa_stop when time > $&t_armed
tran 10n 80u

wrdata pulse.txt v(shout) v(xdut.csaout) v(xdut.y) v(xdut.vref) v(xdut.vwell)
print t_charge > stimulus.txt
.endc
.end
