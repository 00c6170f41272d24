# rf_unit: saturated current falls short of 20 nA

With R0 fixed at 6.67 MOhm, the current of a unit with 0.5 V across it is set by its pinch-off voltage, and the pinch-off is capped by the rule that VG stays 0.25 V below VDD at fs, 70 C, 1.98 V. In schematic simulation with VG from rbias, the unit carries 7.3 nA at tt, 0 C and 6.6 nA at ss, 0 C, not the 20 nA we wanted. Stretching the channel from 45 to 67.5 um raises it by only 19 % (tt, 0 C) and costs 50 mV of VG headroom, so we kept 45 um, which leaves VG 0.26 V below VDD at fs, 70 C, 1.98 V. The consequence is slow recovery after a full-scale pulse: the CSA output is back within 1 % of the step 23 us after the pulse with no leakage and 60 us after it with 5 nA (tt, scratch bench tr_tt27), and 120 us at ss, 0 C, 1.62 V with 5 nA. The same small margin over the 5 nA leakage makes the CSA baseline sensitive to VG errors (see rbias-offset.md). Getting near 10 us needs either a larger discharge current than a linear-region unit can give at this R0 or a looser VG headroom rule.
