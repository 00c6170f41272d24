# 5 nA of leakage puts Mf close to saturation

The CSA output sits 49 to 55 mV above IN with 5 nA of leakage at tt (pulse bench), not the 33 mV that R0 = 6.67 MOhm gives, because 5 nA is about two thirds of the unit's saturation current (8.1 nA at 27 C), where its chord resistance has grown. With all Mpz units removed the tail decayed with about 6.5 us rather than 2 us (schematic, pulse_small bench at tt with 5 nA), which puts the incremental resistance there near three times R0. The replica still cancels the tail, because each Mpz unit has the same terminal voltages as Mf. The cost is recovery time: the net discharge current after a full-scale pulse is only the saturation current less the leakage, about 2 nA, so the CSA output takes 79 us to return at tt. Raising the saturation current needs more overdrive on VG, and VG has only 0.26 V of headroom at fs, 70 C, 1.98 V.
