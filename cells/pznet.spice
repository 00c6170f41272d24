* pznet: feedback unit and its eight-fold pole-zero replica

* MIM units of Cf and of the eight Cpz
* The CSA's DC gain A is held near 62 dB by the network's own load (R0/9 on OUT), so a
* charge Cdet/A stays on the 14 pF detector and follows OUT, and the CSA tail decays as
* R0 (Cf + Cdet/A), 3 to 4% slower than R0 Cf. The same finite loop gain leaves a short
* positive tail at SA about 1 us after the peak, largest at ff and 70 C, which no zero
* can cancel. Each Cpz unit is 7.7% larger in area than Cf, past the 3 to 4%, so the
* slow tail goes slightly negative and balances that early one inside the core_residual
* window at every corner (doc/notes/core-residual-fast-low-supply.md). The cancellation
* is therefore set for a 14 pF detector.
.subckt cf_unit A B
XC A B sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF, 2 fF/um2 plus fringe
.ends cf_unit

.subckt cpz_unit A B
XC A B sky130_fd_pr__cap_mim_m3_1 w=12.56 l=12.56 $ 7.7% more area than cf_unit, same array
.ends cpz_unit

.subckt pznet IN OUT Y VG VWELL VDD R1A R1B R2A R2B R3A R3B R4A R4B
+ R5A R5B R6A R6B R7A R7B R8A R8B
* feedback, centre of the 3 x 3 array
XCF OUT IN cf_unit $ 0.3 pF
XMF OUT IN VG VWELL rf_unit $ R0 = 6.67 MOhm, 2 us with Cf

* start-up diode
* After the supply ramp IN is left near 0.46 VDD and OUT sits at VDD, and Mf alone
* needs some 300 us to pull IN up to VREF. This diode conducts only while OUT is more
* than a PMOS threshold above IN, which never happens with signal (at most 0.6 V).
XMH IN IN OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off in operation, charges IN at start-up

* pole-zero network, 8 x the feedback
XCPZ1 OUT Y cpz_unit $ Cf unit and 7.7%
XCPZ2 OUT Y cpz_unit $ Cf unit and 7.7%
XCPZ3 OUT Y cpz_unit $ Cf unit and 7.7%
XCPZ4 OUT Y cpz_unit $ Cf unit and 7.7%
XCPZ5 OUT Y cpz_unit $ Cf unit and 7.7%
XCPZ6 OUT Y cpz_unit $ Cf unit and 7.7%
XCPZ7 OUT Y cpz_unit $ Cf unit and 7.7%
XCPZ8 OUT Y cpz_unit $ Cf unit and 7.7%
XMPZ1 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ2 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ3 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ4 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ5 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ6 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ7 OUT Y VG VWELL rf_unit $ Mf unit
XMPZ8 OUT Y VG VWELL rf_unit $ Mf unit

* rbias's units, the ring around the replica
* rbias strings them in two fours, so each unit's ends are ports.
XMR1 R1A R1B VG VWELL rf_unit $ top of the first string
XMR2 R2A R2B VG VWELL rf_unit $ second in the first string
XMR3 R3A R3B VG VWELL rf_unit $ third in the first string
XMR4 R4A R4B VG VWELL rf_unit $ bottom of the first string
XMR5 R5A R5B VG VWELL rf_unit $ top of the second string
XMR6 R6A R6B VG VWELL rf_unit $ second in the second string
XMR7 R7A R7B VG VWELL rf_unit $ third in the second string
XMR8 R8A R8B VG VWELL rf_unit $ bottom of the second string

* dummies, filling the ring
* Every terminal is on VWELL, so the gates sit at the source level and the units are off
* and carry no current.
XMD1 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD2 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD3 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD4 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD5 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD6 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD7 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD8 VWELL VWELL VWELL VWELL rf_unit $ dummy

* dummies, the outer ring of the 7 x 7 array
XMD9 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD10 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD11 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD12 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD13 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD14 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD15 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD16 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD17 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD18 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD19 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD20 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD21 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD22 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD23 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD24 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD25 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD26 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD27 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD28 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD29 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD30 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD31 VWELL VWELL VWELL VWELL rf_unit $ dummy
XMD32 VWELL VWELL VWELL VWELL rf_unit $ dummy
.ends pznet
