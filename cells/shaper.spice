* shaper: transimpedance stage and inverting stage, CR-RC2 with 200 ns peaking
.subckt shaper Y SA SHOUT VREF IBA IBB VDD VSS la=88 wca=27.2 lin=91 lb=337 wcb=13

* R is 326 Ohm per um of length plus 260 Ohm (w=1 res_high_po).
* C is a square MIM of side w, 2 fF/um2 plus a small fringe.

* stage A, transimpedance on Y
XA VREF Y SA IBA VDD VSS ota itail=10 iout=10 wp=140 lp=4 lload=10 wcc=22 lrz=200 $ 25 uA, SA only swings down so the NMOS carries the signal
XRA SA Y VSS sky130_fd_pr__res_high_po w=1 l={la} $ R_a, 29 kOhm
XCA SA Y sky130_fd_pr__cap_mim_m3_1 w={wca} l={wca} $ C_a, 1.5 pF

* stage B, inverting
XB VREF INB SHOUT IBB VDD VSS ota itail=2.5 iout=17.5 wp=120 lp=4 lload=10 wcc=12 lrz=100 $ 25 uA, 17.5 uA pull-up for the rising SHOUT edge
XRIN SA INB VSS sky130_fd_pr__res_high_po w=1 l={lin} $ R_in, 30 kOhm
XRB SHOUT INB VSS sky130_fd_pr__res_high_po w=1 l={lb} $ R_b, 110 kOhm, sets the gain with R_in
XCB SHOUT INB sky130_fd_pr__cap_mim_m3_1 w={wcb} l={wcb} $ C_b, 0.35 pF
.ends shaper
