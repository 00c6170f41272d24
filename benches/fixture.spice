* channel with its detector, supply, reference current and loads
.include cells/pznet.spice
.include cells/core.spice
.include cells/frontend.spice
.include cells/rbias.spice
.include cells/shaper.spice
.include cells/zc.spice
.include cells/channel.spice

.param vdd_start={vdd} ibias_start=10u t_ramp=10u
.param q=0 t_charge=5u leak=5n
.param threshold=25m

* supply and reference current (10 MOhm output resistance)
vdd VDD 0 pwl(0 {vdd_start} {t_ramp} {vdd})
ibias VDD IBIAS pwl(0 {ibias_start} {t_ramp} 10u)
rbias_source VDD IBIAS 10meg

* detector: 14 pF, a 2 ns charge pulse and a DC leakage, both drawn out of IN
cdetector IN 0 14p
icharge IN 0 dc 0 ac 1 pulse(0 {q/2n} {t_charge} 0.5n 0.5n 1.5n 1)
ileak IN 0 {leak}

* threshold set as a fixed step above the baseline reference, through 1 kOhm
vthreshold VTH_SET VBL {threshold}
rthreshold VTH_SET VTH 1k

xdut IN SHOUT HIT TOUT VTH VBL IBIAS VDD 0 channel

* loads: 1 pF on SHOUT, a kit inverter on HIT and on TOUT, 2 pF of wiring on VBL
cshout SHOUT 0 1p
xhit_load HIT 0 0 VDD VDD HIT_B sky130_fd_sc_hd__inv_1
xtout_load TOUT 0 0 VDD VDD TOUT_B sky130_fd_sc_hd__inv_1
cvbl VBL 0 2p
