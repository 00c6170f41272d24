# csa: input VSG too low at fs, 70 C

In a schematic operating point at fs, 70 C, 1.98 V (csa with the bias block, OUT held 0.62 V above VREF), M1 built of 64 W=20 L=1 fingers at 2.5 uA had a VSG of 0.902 V against the 0.95 V it needs, and the PMOS cascode kept only 15 mV over its VDSAT (load 42 mV). For every finger we simulated, VSG at sf, 0 C, 1.62 V is 0.19 to 0.21 V higher than at fs, and VREF must stay above 0.46 V there, so the usable window is only about 0.21 V wide. Fingers of W=8 L=0.95 at the same 2.5 uA give 0.956 V at fs and a VREF of 0.463 V at sf, with a slightly lower CSA noise than W=20 L=1 because the input capacitance falls from 5.3 pF to 2.2 pF. Three PMOS cascode units instead of two then leave 68 mV on the load and 60 mV on the cascode at fs. The replicas that copy the finger (XVREF and XVWELL in bias, XMREF in rbias) must change with it. With XMREF left at W=20 L=1 the rbias units sit about 50 mV above VREF, the feedback resistance falls to roughly half, and the CSA baseline with 5 nA drops from 55 mV to 23 mV above VREF at tt.
