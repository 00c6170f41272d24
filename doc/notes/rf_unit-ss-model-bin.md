# rf_unit: long-channel bin fails at ss

The first rf_unit used five nfet_01v8 devices of W=0.42, L=20. In a schematic simulation at ss, 0 C, the simulator stopped with "Pclm = -0.0043 is not positive" for the bin that covers W=0.42 to 0.55 and L=8 to 20 um, so no operating point exists at that corner. We now use six devices of L=7.5 um (45 um in total), which sit in the next bin down and check cleanly at all five corners. Any other cell that wants a W=0.42 NMOS longer than 8 um will hit the same wall.
