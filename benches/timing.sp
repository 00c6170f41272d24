cairn-shaper timing: TOUT against the zero crossing of SHOUT less its R_l C_l copy, and through start-up
.include benches/fixture.spice
.param q=0 leak=5n shift=0

* pulses 2.5 us apart, the last two 1.2 us apart; shift moves them out of the start-up run
icharge_1 IN 0 pulse(0 {3f/2n} {shift + 2u} 0.5n 0.5n 1.5n 1)
icharge_2 IN 0 pulse(0 {9f/2n} {shift + 4.5u} 0.5n 0.5n 1.5n 1)
icharge_3 IN 0 pulse(0 {10.5f/2n} {shift + 7u} 0.5n 0.5n 1.5n 1)
icharge_4 IN 0 pulse(0 {15f/2n} {shift + 9.5u} 0.5n 0.5n 1.5n 1)
icharge_5 IN 0 pulse(0 {50f/2n} {shift + 12u} 0.5n 0.5n 1.5n 1)
icharge_6 IN 0 pulse(0 {75f/2n} {shift + 14.5u} 0.5n 0.5n 1.5n 1)
icharge_7 IN 0 pulse(0 {100f/2n} {shift + 17u} 0.5n 0.5n 1.5n 1)
icharge_8 IN 0 pulse(0 {150f/2n} {shift + 19.5u} 0.5n 0.5n 1.5n 1)
icharge_9 IN 0 pulse(0 {50f/2n} {shift + 22u} 0.5n 0.5n 1.5n 1)
icharge_10 IN 0 pulse(0 {50f/2n} {shift + 23.2u} 0.5n 0.5n 1.5n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise of SHOUT less its copy, at the comparator's input
op
noise v(shout, xdut.xzc.copy) icharge dec 20 10 1g 1
setplot noise2
print onoise_total > timing_noise.txt

save v(shout) v(xdut.xzc.copy) v(xdut.xzc.load_s) v(xdut.xzc.load_c) v(hit) v(tout) i(vdd) v(vdd)
tran 1n 25u
wrdata timing.txt v(shout) v(xdut.xzc.copy) v(xdut.xzc.load_s) v(xdut.xzc.load_c) v(hit) v(tout) i(vdd) v(vdd)

* start-up: the fixture's 10 us ramp of VDD and IBIAS from zero, no pulses
alterparam vdd_start = 0
alterparam ibias_start = 0
alterparam shift = 1
reset
save v(hit) v(tout) v(vdd)
tran 5n 40u uic
wrdata timing_startup.txt v(hit) v(tout) v(vdd)

* pulse table: arrival, charge and expected TOUT edges (1 exactly one, 0 none, 2 none or one at the crossing)
let t_ramp = 10u
print t_ramp > stimulus.txt
let t_1 = 2u
let q_1 = 3f
let expected_1 = 0
let t_2 = 4.5u
let q_2 = 9f
let expected_2 = 2
let t_3 = 7u
let q_3 = 10.5f
let expected_3 = 2
let t_4 = 9.5u
let q_4 = 15f
let expected_4 = 1
let t_5 = 12u
let q_5 = 50f
let expected_5 = 1
let t_6 = 14.5u
let q_6 = 75f
let expected_6 = 1
let t_7 = 17u
let q_7 = 100f
let expected_7 = 1
let t_8 = 19.5u
let q_8 = 150f
let expected_8 = 1
let t_9 = 22u
let q_9 = 50f
let expected_9 = 1
let t_10 = 23.2u
let q_10 = 50f
let expected_10 = 1
foreach index 1 2 3 4 5 6 7 8 9 10
  print t_$index q_$index expected_$index >> stimulus.txt
end
.endc
.end
