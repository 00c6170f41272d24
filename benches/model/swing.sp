cairn-shaper model block run: the CSA's charge step against its output level, up to its top swing
.include benches/fixture.spice

* 30 fC every 0.5 us, 24 times, drives the CSA output up to the rail
.param step=30f
istair IN 0 pulse(0 {step/2n} 5u 0.5n 0.5n 1.5n 0.5u 24)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.csaout)
tran 5n 17.5u
wrdata swing.txt v(xdut.csaout)
.endc
.end
