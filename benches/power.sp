cairn-shaper power: idle supply power from a transient
.include benches/fixture.spice
.param q=0 leak=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) v(vdd)
tran 20n 20u
wrdata power.txt i(vdd) v(vdd)
let t_from = 10u
print t_from > stimulus.txt
.endc
.end
