cairn-shaper rbias loop: loop gain at VG, and R0, Cf and the saturated current of one unit at the gate voltage that rbias gives
.include cells/pznet.spice
.include cells/rbias.spice
.include cells/core.spice
.include cells/frontend.spice
.include cells/shaper.spice
.include cells/zc.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
rbias_source VDD IBIAS 10meg
cdetector IN 0 14p
ileak IN 0 5n

* the channel, with rbias opened between its amplifier and VG
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD 0 frontend
xsense RBT RBX XR N1 VG VREF IB_RB VDD 0 rbias_sense
xamp RBX XR VG_AMP IB_RB VDD 0 rbias_amp
* the sinks through ammeters, for the parts of R0's error
xsinks SINK_X SINK_Y N1 0 rbias_sinks
vsink_x RBX SINK_X dc 0
vsink_y XR SINK_Y dc 0
vprobe VG VG_AMP dc 0 ac 1
iprobe 0 VG_AMP dc 0 ac 0
xshaper Y SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xblbuf VREF VBL VBL IB_BL VDD 0 ota
xdisc SHOUT VTH HIT IB_DISC VDD 0 disc
xzc SHOUT HIT TOUT IB_DISC VDD 0 zc $ the timing path on SHOUT beside the discriminator
xtout_load TOUT 0 0 VDD VDD TOUT_B sky130_fd_sc_hd__inv_1
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
vthreshold VTH VBL 25m
cshout SHOUT 0 1p

* one unit between VREF and a 1 V AC step above it, and one Cf unit
xunit UNIT_A VREF VG VWELL rf_unit
vunit UNIT_A VREF dc 0 ac 0
xcf CF_A 0 cf_unit
vcf CF_A 0 dc 0 ac 0

* one unit with 0.5 V across it, drain above the source on VREF
xsat SAT_A VREF VG VWELL rf_unit
vsat SAT_A VREF dc 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 0.1 100meg
let tv = -v(vg_amp) / v(vg)
wrdata rbias_v.txt tv
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 0.1 100meg
let ib = -i(vprobe)
let ti = (1 - ib) / ib
wrdata rbias_i.txt ti

* R0 at 1 Hz with no drain voltage, Cf at 1 MHz
alter iprobe ac = 0
alter vunit ac = 1
alter vcf ac = 1
ac lin 1 1 1
let r0 = mag((v(unit_a) - v(vref)) / i(vunit))
print r0 > rbias_unit.val
ac lin 1 1meg 1meg
let cf = mag(i(vcf)) / (2 * pi * 1e6)
print cf >> rbias_unit.val
op
let vg = v(vg)
let vdd = v(vdd)
let isat = -i(vsat)
print vg >> rbias_unit.val
print vdd >> rbias_unit.val
print isat >> rbias_unit.val

* parts of R0's error: the pair's offset, the sinks' ratio, the strings' centre against
* VREF and the strings' own unit resistance
let top = v(rbt)
let bottom = v(rbx)
let reference = v(xr)
let vref = v(vref)
let sink_units = i(vsink_x)
let sink_resistor = i(vsink_y)
print top > rbias_parts.val
print bottom >> rbias_parts.val
print reference >> rbias_parts.val
print vref >> rbias_parts.val
print sink_units >> rbias_parts.val
print sink_resistor >> rbias_parts.val
.endc
.end
