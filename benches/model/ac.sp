cairn-shaper model block run: small-signal transfer of each stage with its real source and load
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idle_csaout = v(xdut.csaout)
let idle_in = v(in)
let idle_shout = v(shout)
let gate = v(xdut.vg)
let source = v(xdut.vref)
let well = v(xdut.vwell)
print idle_csaout > levels.val
print idle_in >> levels.val
print idle_shout >> levels.val
print gate >> levels.val
print source >> levels.val
print well >> levels.val
ac dec 40 100 1g
wrdata ac.txt v(xdut.csaout) v(xdut.y) v(xdut.sa) v(shout)
.endc
.end
