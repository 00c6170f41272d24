# rbias: comparison current off by 2.7x

The first rbias took the small current through the four units from a W=1, L=2 PMOS copy of the 5 uA reference and a one-sixth NMOS mirror. The narrow copy ran at 160 nA instead of the 62 nA the width ratio suggests, so 27 nA flowed through the units and the loop settled at R0 = 1.39 MOhm in a schematic operating point at tt, 27 C. We first lengthened the copy and trimmed the resistor. The block was later rebuilt to compare equal currents (see rbias-offset.md), so no mirror ratio enters R0 any more.
