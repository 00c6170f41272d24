cairn-shaper start-up: 10 us supply ramp with 5 nA leakage, until VG and the SHOUT baseline settle
.include benches/fixture.spice
.param q=0 leak=5n vdd_start=0 ibias_start=0 t_ramp=10u
.csparam t_ramp={t_ramp}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vg) v(shout)
tran 50n 700u uic
wrdata startup.txt v(xdut.vg) v(shout)
let final_window = 50u
let tol_vg = 1m
let tol_shout = 1m
print t_ramp > stimulus.txt
print final_window >> stimulus.txt
print tol_vg >> stimulus.txt
print tol_shout >> stimulus.txt
.endc
.end
