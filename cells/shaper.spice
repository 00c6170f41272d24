* shaper: transimpedance stage and inverting stage, CR-RC2 with 200 ns peaking

* R is 326 Ohm per um of length plus 260 Ohm (w=1 res_high_po).
* C is a square MIM of side w, 2 fF/um2 plus a small fringe.

* both amplifiers, apart from their networks so that each loop can be opened at its output
.subckt shaper_amps VREF Y INB SA SHOUT IBA IBB VDD VSS
XA VREF Y SA IBA VDD VSS ota itail=10 iout=10 wp=140 lp=4 lload=10 wcc=22 lrz=200 $ stage A, 25 uA, SA only swings down so the NMOS carries the signal
XB VREF INB SHOUT IBB VDD VSS ota itail=2.5 iout=17.5 wp=120 lp=4 lload=10 wcc=12 lrz=100 $ stage B, 25 uA, 17.5 uA pull-up for the rising SHOUT edge
.ends shaper_amps

* feedback and input networks
.subckt shaper_net Y SA INB SHOUT VSS la=88 wca=27.2 lin=91 lb=337 wcb=13
XRA SA Y VSS sky130_fd_pr__res_high_po w=1 l={la} $ R_a, 29 kOhm
XCA SA Y sky130_fd_pr__cap_mim_m3_1 w={wca} l={wca} $ C_a, 1.5 pF
XRIN SA INB VSS sky130_fd_pr__res_high_po w=1 l={lin} $ R_in, 30 kOhm
XRB SHOUT INB VSS sky130_fd_pr__res_high_po w=1 l={lb} $ R_b, 110 kOhm, sets the gain with R_in
XCB SHOUT INB sky130_fd_pr__cap_mim_m3_1 w={wcb} l={wcb} $ C_b, 0.35 pF
.ends shaper_net

.subckt shaper Y SA SHOUT VREF IBA IBB VDD VSS
Xamps VREF Y INB SA SHOUT IBA IBB VDD VSS shaper_amps
Xnet Y SA INB SHOUT VSS shaper_net
.ends shaper
