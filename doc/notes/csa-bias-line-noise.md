# csa: noise from the bias lines

The first noise run (schematic .noise at tt, 27 C, CR-RC2 weighting with 200 ns peaking, 14 pF detector) gave 2200 e rms against 758 e with noiseless bias lines. Two things were wrong. The MOS capacitor of the sink gate filter had its gate on VSS and its drain on VBN, so the line was not filtered at all. With that fixed, the bias lines still added about 580 e, and about a third of that noise power came from the cascode gates, because the fold node carries the large drain capacitance of M1 and the cascodes pass their gate noise into it. We now filter all four lines (2 MOhm with 45 pF on the sink gate, 2 MOhm with 22 pF on the load gate, 1 MOhm with 11 pF on each cascode gate), and the bias and reference lines add 49 e to a total of 738 e at tt (final netlist).
