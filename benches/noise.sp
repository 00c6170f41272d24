cairn-shaper noise: ENC at 14 pF from .noise and the small-pulse response
.include benches/fixture.spice
.param q=15f t_charge=2u leak=5n
.csparam t_charge={t_charge}
.csparam charge={q}

* shot noise of the 5 nA leakage
* 2qI is the thermal noise of 2kT/(qI) at the run's own temperature. The value is
* given at 27 C with tc1 = 1/300.15 per kelvin, which makes it exactly proportional
* to absolute temperature; an expression in temper instead turns the resistor silent
* in .noise. It is AC-coupled so that it carries no DC.
rshot IN SHOT_AC {2 * 1.380649e-23 * 300.15 / (1.602176634e-19 * 5n)} tc1={1 / 300.15}
cshot SHOT_AC 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
noise v(shout) icharge dec 20 10 1g 1
setplot noise2
print all > noise_totals.txt
save v(shout)
tran 10n 3.5u
wrdata noise_pulse.txt v(shout)
print t_charge > stimulus.txt
print charge >> stimulus.txt
.endc
.end
