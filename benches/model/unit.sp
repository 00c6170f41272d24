cairn-shaper model block run: one feedback unit's current against its drain voltage, at the channel's gate, source and well levels
* gate, source and well are held at the levels of the channel's own operating point
vgate G 0 {gate}
vsource S 0 {source}
vwell W 0 {well}
vdrain D S dc 0
xunit D S G W rf_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrain 0 1 0.01
let current = -i(vdrain)
wrdata unit.txt current
.endc
.end
