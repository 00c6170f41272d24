* frontend: the drawn core with the csa's bias lines and the p-well junction
.subckt frontend IN OUT Y VG VWELL T X IBN IBP VDD VSS
* rbias's two strings of four units, from T through their middles MA and MB to X
Xcore IN OUT Y VG VWELL T SA1 SA1 MA MA SA3 SA3 X T SB1 SB1 MB MB SB3 SB3 X
+ VBN VBP VCN VCP VDD VSS core
Xbias IBN IBP VBN VBP VCN VCP VDD VSS csa_bias $ references and RC filters, 5 uA of IBN
Xwell VWELL VDD well_junction $ the core's isolated p-well
.ends frontend

* p-well to deep n-well junction of the core's rf_unit array
* Magic extracts no such diode, only the area capacitance of p-well over deep n-well, as
* a linear VDD to VWELL capacitor in the core's extraction (180.5 x 172.5 um
* well). The diode is therefore entered here with the drawn well's perimeter, 706 um, for
* its sidewall charge and its leakage. The area is left at a token value because the model's
* series resistance scales as 1/area, and a large area breaks the DC solution in ngspice
* (100 uA appear from nowhere on VWELL).
.subckt well_junction VWELL VDD
XDPW VWELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-3 perim=706
.ends well_junction
