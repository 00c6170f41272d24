* shaper: transimpedance stage and inverting stage, CR-RC2 with 200 ns peaking

* R is 326 Ohm per um of length plus 260 Ohm (w=1 res_high_po).
* C is a square MIM of side w, 2 fF/um2 plus a small fringe.
* Stage A carries the larger share of the gain (SA falls 0.29 V at 150 fC), because
* whatever stage B adds is referred to SA. See shaper-noise.md.

* both amplifiers, apart from their networks so that each loop can be opened at its output
.subckt shaper_amps VREF Y INB SA SHOUT IBA IBB VDD VSS

* stage A, transimpedance on Y
* Pair at L=2 (half the gate capacitance on Y of the old L=4 pair), 20 uA tail. The
* mirror load is the default wlu=0.2, because the quieter wlu=0.1 left the pair 75 mV of
* headroom at ff, 70 C, 1.62 V and a 14.5 mV baseline offset there. The output NMOS is sized
* on its own (wlo=1, W=10 L=2 at 5 uA) so that it stays saturated when SA falls to 0.21 V
* at sf/0C/1.62V.
XA VREF Y SA IBA VDD VSS ota itail=20 iout=5 wp=140 lp=2 lload=10 wlu=0.2 wlo=1 wcc=40 lrz=140 lout=30 $ 30 uA with the reference, Cc 3.2 pF, Rz 46 kOhm

* stage B, inverting
* 20 uA tail with a 2.7 pF Cc holds the loop near 2.2 MHz, so its own noise is band-limited;
* the small nulling resistor (2.9 kOhm, about 1/gm5) keeps its noise out of the output.
* 40 uA pull-up for the rising SHOUT edge into Cc, C_b, XCO and the load.
XB VREF INB SHOUT IBB VDD VSS ota itail=20 iout=40 wp=120 lp=4 lload=10 wlu=0.1 wcc=37 lrz=8 lout=30 $ 65 uA with the reference
.ends shaper_amps

* feedback and input networks
* C_a sets the peaking time, about 203 ns at tt with the wire loads and 1 pF on SHOUT.
* C_b is kept larger than the gain alone needs, so that SHOUT's full-scale rise stays slow
* enough for stage B at ss, where the 150 fC peak otherwise falls 2% below its small-signal value.
.subckt shaper_net Y SA INB SHOUT VSS la=155 wca=13.0 lin=91 lb=192 wcb=14.53
XRA SA Y VSS sky130_fd_pr__res_high_po w=1 l={la} $ R_a, 50.8 kOhm
XCA SA Y sky130_fd_pr__cap_mim_m3_1 w={wca} l={wca} $ C_a, 0.34 pF
XRIN SA INB VSS sky130_fd_pr__res_high_po w=1 l={lin} $ R_in, 29.9 kOhm
XRB SHOUT INB VSS sky130_fd_pr__res_high_po w=1 l={lb} $ R_b, 62.8 kOhm, sets the gain with R_in
XCB SHOUT INB sky130_fd_pr__cap_mim_m3_1 w={wcb} l={wcb} $ C_b, 0.42 pF

* output capacitor: limits the bandwidth of stage B's output-stage noise (gm5/C)
* The timing path's copy and preamplifier add their own load on SHOUT, so this is 1.2 pF
* and no longer 1.8 pF, to hold the peaking time.
XCO SHOUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 $ 1.2 pF

* wire loads
* Each net's run is estimated from the channel's floorplan at 0.17 fF/um of metal 2. The
* shaper sits beside the core's Y edge, with the discriminator and timing path beyond it.
CWY Y VSS 8.5f $ 50 um, core edge to stage A
CWSA SA VSS 17f $ 100 um, stage A to R_a, C_a and R_in
CWINB INB VSS 10.2f $ 60 um, R_in, R_b and C_b to stage B
CWSHOUT SHOUT VSS 42.5f $ 250 um, to XCO, the discriminator, the timing path and the pin
.ends shaper_net

.subckt shaper Y SA SHOUT VREF IBA IBB VDD VSS
Xamps VREF Y INB SA SHOUT IBA IBB VDD VSS shaper_amps
Xnet Y SA INB SHOUT VSS shaper_net
.ends shaper
