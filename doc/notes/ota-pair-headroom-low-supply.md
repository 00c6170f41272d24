# ota: stage A offset at ff, 70 C, 1.62 V

At the ff, 70 C, 1.62 V crossing VREF is only 0.63 V while the NMOS mirror diode of each ota sits at 0.79 V, so the pair device on the diode side of stage A keeps 0.18 V across it, 75 mV above its saturation voltage, against 0.54 V at ff and 1.98 V (schematic operating point in the channel, 5 nA). Its output conductance rises six times, the pair's two halves no longer carry equal currents, and stage A's systematic offset grows from 3.8 to 6.2 mV at SA. Stage B multiplies it by 2.1, so idle SHOUT sits 14.5 mV above VBL against 8 to 9.5 mV at every other corner and crossing (make crossings). A single run still gives the right hits, but over 30 mismatch samples at that crossing the baseline spreads from 9.1 to 20.1 mV above VBL and one sample (sample 29, 19.8 mV) fires on the 3 fC pulse (signoff sim, hits_mismatch_fast_low_supply, schematic). The same 30 samples at tt spread from 3.4 to 14.5 mV and all pass.

The lever is the mirror load's density. With wlu=0.2 for stage A (twice the width at L=10) the diode drops about 80 mV, and in a scratch copy the idle offset at that crossing fell from 14.5 to 8.7 mV (7.5 mV at sf, 0 C and 6.5 mV at fs, 70 C). The load's thermal noise rises with its gm, so ENC went from 1165 to 1176 e at ff and from 984 to 993 e at tt (noise bench, schematic, with the new feedback unit), which leaves 24 e of margin at ff before the core is extracted. Once the core was drawn and extracted, and the Cpz units made 4% larger than Cf, ENC on the extracted core was 973 e at tt and 1152 e at ff with wlu=0.1, and 983 e and 1164 e with wlu=0.2 (noise bench, signoff sim). We took wlu=0.2, which leaves 36 e of margin at ff. With it the idle baseline at ff, 70 C, 1.62 V sits 8.7 mV above VBL, the 30 mismatch samples spread from 3.1 to 16.2 mV, and the hits_fast_low_supply and hits_mismatch_fast_low_supply rows are met (signoff sim hits at ff, extracted core). Stage A's phase margin stays above 92 degrees at tt, ss, ff and at the ff, 70 C, 1.62 V, ss with R and C low and fs, 70 C crossings (shaper_loop).
