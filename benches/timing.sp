cairn-shaper timing: TOUT against the zero crossing of SHOUT less its R_l C_l copy, and through start-up
.include benches/fixture.spice
.param q=0 leak=5n shift=0

* one or two pulses a run
* Every charge runs from the idle operating point, because a train of them piles up on
* the CSA output (its step and the unit's saturated current set a recovery of several
* microseconds), and the 150 fC crossing then moved with each sample's I_sat. shift moves
* the pulses out of the start-up run.
.param qa=0 qb=0 ta=0.2u tb=1.4u
icharge_a IN 0 pulse(0 {qa/2n} {shift + ta} 0.5n 0.5n 1.5n 1)
icharge_b IN 0 pulse(0 {qb/2n} {shift + tb} 0.5n 0.5n 1.5n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise of SHOUT less its copy, at the comparator's input
op
noise v(shout, xdut.xzc.copy) icharge dec 20 10 1g 1
setplot noise2
print onoise_total > timing_noise.txt

* the runs, each 1.4 us past its last charge, when SHOUT and the supply current are back
* within 0.2 mV and 0.2 uW of idle at tt; the last holds two 50 fC pulses 1.2 us apart
* The table lives in the constants plot, which every later analysis can still read.
setplot const
let runs = 9
let first = vector(runs)
let second = vector(runs)
let first[0] = 3f
let first[1] = 9f
let first[2] = 10.5f
let first[3] = 15f
let first[4] = 50f
let first[5] = 75f
let first[6] = 100f
let first[7] = 150f
let first[8] = 50f
let second = 0 * first
let second[8] = 50f
let expected_first = vector(runs)
let expected_first = 1 + 0 * first
let expected_first[0] = 0
let expected_first[1] = 2
let expected_first[2] = 2
let run_length = 1.6u + 0 * first
let run_length[8] = 2.8u
save v(shout) v(xdut.xzc.copy) v(xdut.xzc.load_s) v(xdut.xzc.load_c) v(hit) v(tout) i(vdd) v(vdd)
foreach index 1 2 3 4 5 6 7 8 9
  let charge_a = first[$index - 1]
  let charge_b = second[$index - 1]
  let length = run_length[$index - 1]
  alterparam qa = $&charge_a
  alterparam qb = $&charge_b
  reset
  * Keep the step limit at 2 ns. At 4 ns the latch slipped and TOUT came 3 ns early at 50 fC
  * with one version of zc, and at 10 ns 8 ns early at 150 fC.
  tran 1n $&length 0 2n
  wrdata timing_{$index}.txt v(shout) v(xdut.xzc.copy) v(xdut.xzc.load_s) v(xdut.xzc.load_c) v(hit) v(tout) i(vdd) v(vdd)
end

* start-up: the fixture's 10 us ramp of VDD and IBIAS from zero, no pulses, on past the
* power-on hold's release, about 0.8 ms, until the SHOUT baseline has been still for 50 us
* Nothing switches after the first 100 us, so the step may grow to 1 us.
alterparam vdd_start = 0
alterparam ibias_start = 0
alterparam shift = 1
reset
save v(shout) v(hit) v(tout) v(vdd) v(xdut.xzc.ready)
tran 20n 1.2m 0 1u uic
wrdata timing_startup.txt v(shout) v(hit) v(tout) v(vdd) v(xdut.xzc.ready)

* pulse table on the runs laid end to end: arrival, charge and expected TOUT edges
* (1 exactly one, 0 none, 2 none or one at the crossing)
let t_ramp = 10u
let final_window = 50u
let tol_shout = 1m
print t_ramp > stimulus.txt
print final_window >> stimulus.txt
print tol_shout >> stimulus.txt
print runs >> stimulus.txt
let start = 0
let count = 0
foreach index 1 2 3 4 5 6 7 8 9
  let count = count + 1
  let t_$&count = start + 0.2u
  let q_$&count = first[$index - 1]
  let expected_$&count = expected_first[$index - 1]
  print t_$&count q_$&count expected_$&count >> stimulus.txt
  if second[$index - 1] > 0
    let count = count + 1
    let t_$&count = start + 1.4u
    let q_$&count = second[$index - 1]
    let expected_$&count = 1
    print t_$&count q_$&count expected_$&count >> stimulus.txt
  end
  let start = start + run_length[$index - 1]
end
.endc
.end
