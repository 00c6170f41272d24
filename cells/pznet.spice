* pznet: feedback unit and its eight-fold pole-zero replica

* one MIM unit, shared by Cf and the eight Cpz
.subckt cf_unit A B
XC A B sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF, 2 fF/um2 plus fringe
.ends cf_unit

.subckt pznet IN OUT Y VG VWELL VDD
* feedback, centre of the 3 x 3 array
XCF OUT IN cf_unit $ 0.3 pF
XMF OUT IN VG VWELL rf_unit $ R0 = 6.67 MOhm, 2 us with Cf

* start-up diode
* After the supply ramp IN is left near 0.46 VDD and OUT sits at VDD, and Mf alone
* needs some 300 us to pull IN up to VREF. This diode conducts only while OUT is more
* than a PMOS threshold above IN, which never happens with signal (at most 0.6 V).
XMH IN IN OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off in operation, charges IN at start-up

* pole-zero network, 8 x the feedback
XCPZ1 OUT Y cf_unit $ Cf unit
XCPZ2 OUT Y cf_unit $ Cf unit
XCPZ3 OUT Y cf_unit $ Cf unit
XCPZ4 OUT Y cf_unit $ Cf unit
XCPZ5 OUT Y cf_unit $ Cf unit
XCPZ6 OUT Y cf_unit $ Cf unit
XCPZ7 OUT Y cf_unit $ Cf unit
XCPZ8 OUT Y cf_unit $ Cf unit
XMPZ1 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ2 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ3 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ4 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ5 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ6 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ7 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ8 OUT Y VG VWELL rf_unit $ Mf unit
.ends pznet
