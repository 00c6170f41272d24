cairn-shaper model block run: the spread of separately drawn feedback units, with the kit's mismatch switched on
* mismatch on for this run alone, after the corner's header that turns it off
.param MC_MM_SWITCH=1

* gate, source and well at the channel's own levels
vgate G 0 {gate}
vsource S 0 {source}
vwell W 0 {well}

* units on one drain line, each with its own ammeter
vdrain D S dc 0
vamp1 D D1 dc 0
xunit1 D1 S G W rf_unit
vamp2 D D2 dc 0
xunit2 D2 S G W rf_unit
vamp3 D D3 dc 0
xunit3 D3 S G W rf_unit
vamp4 D D4 dc 0
xunit4 D4 S G W rf_unit
vamp5 D D5 dc 0
xunit5 D5 S G W rf_unit
vamp6 D D6 dc 0
xunit6 D6 S G W rf_unit
vamp7 D D7 dc 0
xunit7 D7 S G W rf_unit
vamp8 D D8 dc 0
xunit8 D8 S G W rf_unit
vamp9 D D9 dc 0
xunit9 D9 S G W rf_unit
vamp10 D D10 dc 0
xunit10 D10 S G W rf_unit
vamp11 D D11 dc 0
xunit11 D11 S G W rf_unit
vamp12 D D12 dc 0
xunit12 D12 S G W rf_unit
vamp13 D D13 dc 0
xunit13 D13 S G W rf_unit
vamp14 D D14 dc 0
xunit14 D14 S G W rf_unit
vamp15 D D15 dc 0
xunit15 D15 S G W rf_unit
vamp16 D D16 dc 0
xunit16 D16 S G W rf_unit
vamp17 D D17 dc 0
xunit17 D17 S G W rf_unit
vamp18 D D18 dc 0
xunit18 D18 S G W rf_unit
vamp19 D D19 dc 0
xunit19 D19 S G W rf_unit
vamp20 D D20 dc 0
xunit20 D20 S G W rf_unit
vamp21 D D21 dc 0
xunit21 D21 S G W rf_unit
vamp22 D D22 dc 0
xunit22 D22 S G W rf_unit
vamp23 D D23 dc 0
xunit23 D23 S G W rf_unit
vamp24 D D24 dc 0
xunit24 D24 S G W rf_unit
vamp25 D D25 dc 0
xunit25 D25 S G W rf_unit
vamp26 D D26 dc 0
xunit26 D26 S G W rf_unit
vamp27 D D27 dc 0
xunit27 D27 S G W rf_unit
vamp28 D D28 dc 0
xunit28 D28 S G W rf_unit
vamp29 D D29 dc 0
xunit29 D29 S G W rf_unit
vamp30 D D30 dc 0
xunit30 D30 S G W rf_unit
vamp31 D D31 dc 0
xunit31 D31 S G W rf_unit
vamp32 D D32 dc 0
xunit32 D32 S G W rf_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrain 0.01 0.5 0.49
wrdata replica.txt i(vamp1) i(vamp2) i(vamp3) i(vamp4) i(vamp5) i(vamp6) i(vamp7) i(vamp8) i(vamp9) i(vamp10) i(vamp11) i(vamp12) i(vamp13) i(vamp14) i(vamp15) i(vamp16) i(vamp17) i(vamp18) i(vamp19) i(vamp20) i(vamp21) i(vamp22) i(vamp23) i(vamp24) i(vamp25) i(vamp26) i(vamp27) i(vamp28) i(vamp29) i(vamp30) i(vamp31) i(vamp32)
.endc
.end
