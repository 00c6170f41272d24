* frontend: the drawn core with the csa's bias lines and the p-well junction
.subckt frontend IN OUT Y VG VWELL IBN IBP VDD VSS
Xcore IN OUT Y VG VWELL VBN VBP VCN VCP VDD VSS core
Xbias IBN IBP VBN VBP VCN VCP VDD VSS csa_bias $ references and RC filters, 5 uA of IBN

* isolated p-well under the 3 x 3 array, about 40 x 40 um (1600 um2, 160 um)
* Magic extracts no p-well to deep n-well junction, so it is entered here. It is given as
* perimeter only, with the same 0.48 pF at 1 V reverse bias: the model's series resistance
* scales as 1/area, and at area=1600 the DC solution breaks in ngspice (100 uA appear from
* nowhere on VWELL).
XDPW VWELL VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-3 perim=1650

* estimated wire loads of the core
* OUT runs to all 18 units of the array and to the csa, about 600 um of metal at 0.17 fF/um
CWOUT OUT VSS 100f
* IN runs from the pad across the 64 input devices, about 1 mm at 0.2 fF/um
CWIN IN VSS 200f
* Y runs from the array edge to stage A, about 300 um at 0.17 fF/um
CWY Y VSS 50f
.ends frontend
