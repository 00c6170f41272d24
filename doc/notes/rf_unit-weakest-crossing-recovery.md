# rf_unit: recovery at the weakest crossing

At ff, 27 C, 1.8 V with R and C high the feedback unit saturates at the least current of every crossing, and a full-scale pulse with 5 nA of leakage took 38.0 us to clear nominally and 28.3 to 56.6 us over 30 mismatch samples, 12 of them beyond 40 us. Recovery is about 0.43 + 194 / (I_sat - 5 nA) us, and I_sat goes as 1/R0 squared. Three attempts:

1. R0's spread cut from 5.6% to 1.2% sigma (../notes/rbias-r0-spread.md). I_sat at the crossing is 10.6 nA, recovery 35.6 us nominal and 30.3 to 42.5 us over 30 samples (sigma 2.8), 2 of 30 beyond 40 us (`signoff sim signoff/weakest_crossing.toml pulse --corner ff_rc_high --samples 30 -j 3`, extracted core). The spread left is Mf's own mismatch as much as R0's.
2. VWELL lifted about 40 mV above the VREF copy (a resistor in the gate of the VWELL replica in cells/bias.spice). The units' forward body bias lowered VG by 26 mV but also I_sat by 2% (10.63 to 10.40 nA at the crossing, rbias_loop, schematic core), so the lift only pays if the gained headroom goes into a longer unit. Larger lifts, with a pull-up on rbias's sink diode that was later removed, left rbias latched at VG = 0 V.
3. The unit lengthened with the new rbias (rbias_loop, schematic core): 160 um gives 11.09 nA at the crossing and 0.158 V of VDD - VG at fs, 70 C, 1.98 V with R low, and 165 um gives 11.35 nA and 0.148 V. The 11.3 nA and 0.15 V cannot both be met by the length, and VSG(M1), the other lever, was not changed.

The unit stays at 150 um, and the mismatch row of signoff/weakest_crossing.toml stays on the pending list with its best figure, 42.5 us.

On the final circuit (the 7 x 7 array, the timing path, fd18fba) `signoff run signoff/weakest_crossing.toml` gave 35.6 us nominally and 30.7 to 39.7 us over the 30 samples, so both recovery rows are met although I_sat stays at 10.6 nA: the smaller spread of R0 was enough.
