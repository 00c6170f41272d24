# core: p-well junction breaks the DC solution

The core includes the isolated p-well junction as sky130_fd_pr__model__parasitic__diode_pw2dn from VWELL to VDD. Entered with area=1600 and perim=160 (um units, which the model's capacitance expects), the schematic operating point at tt, 27 C put VWELL at 1.58 V and showed about 100 uA that no source delivers. The model's series resistance scales as 1/area and becomes a few pico-Ohm, which ruins the conditioning of the matrix (the diode alone with a 2.5 uA replica on VWELL already violates current balance by 100 uA). We now enter the junction as perimeter only (area=1e-3, perim=1650), which gives the same 0.48 pF at 1 V reverse bias and a clean DC solution.

With the core drawn, the well is 82.5 x 82.5 um and Magic's extraction already holds its area capacitance (about 0.77 pF from VWELL to VDD) but no diode. The junction now sits in cells/frontend.spice (well_junction) with the drawn perimeter of 330 um only, still with the token area.
