# Slow stage B loop with high-impedance feedback

To cut the pull-up current we first raised R_in and R_b to 60 kOhm and 193 kOhm. The stage B loop then crossed over at 2.6 MHz with 65 to 68 degrees at ff, and a smaller compensation capacitor did not buy bandwidth (sweep.sh, schematic simulation at tt and ff). The summing node has R_in parallel R_b (46 kOhm) against about 1 pF of gate capacitance from the low-offset pair, a pole near 3 MHz. Going back to 30 kOhm and 110 kOhm moves that pole up, and the same phase margin is then reached at 3.5 MHz. The pull-up is handled by the stage B output current instead (see shaper-stage-b-linearity.md).
