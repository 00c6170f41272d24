cairn-shaper hits: 3, 15, 75 and 150 fC against a 7.5 fC threshold
.include benches/fixture.spice
.param q=0 leak=5n

* four charges after the baseline has settled
* The small pulses are back at baseline within 2 us, so 4 us apart is enough. The full-scale
* pulse comes 8 us after 75 fC, when the CSA has mostly returned, and the run goes on 6 us
* past it, so that a late second edge of any pulse is still seen.
icharge_3 IN 0 pulse(0 {3f/2n} 4u 0.5n 0.5n 1.5n 1)
icharge_15 IN 0 pulse(0 {15f/2n} 8u 0.5n 0.5n 1.5n 1)
icharge_75 IN 0 pulse(0 {75f/2n} 12u 0.5n 0.5n 1.5n 1)
icharge_150 IN 0 pulse(0 {150f/2n} 20u 0.5n 0.5n 1.5n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(vdd) v(shout) v(vbl)
tran 10n 26u
wrdata hits.txt v(hit) v(vdd) v(shout) v(vbl)
let window = 4u
print window > stimulus.txt
let t_1 = 4u
let expected_1 = 0
let t_2 = 8u
let expected_2 = 1
let t_3 = 12u
let expected_3 = 1
let t_4 = 20u
let expected_4 = 1
print t_1 >> stimulus.txt
print expected_1 >> stimulus.txt
print t_2 >> stimulus.txt
print expected_2 >> stimulus.txt
print t_3 >> stimulus.txt
print expected_3 >> stimulus.txt
print t_4 >> stimulus.txt
print expected_4 >> stimulus.txt
.endc
.end
