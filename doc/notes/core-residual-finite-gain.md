# Core residual from the CSA's finite gain

With Cf and every Cpz unit the same 12.1 um MIM, the core bench (core loaded by shaper stage A, 5 nA leakage) gave a residual tail at SA of 0.49% of the SA peak after 15 fC at ff, 70 C, 1.98 V, against the row's 0.45%. It was 0.31% at tt and 0.26% at ss on the extracted core, and 0.485% at ff with the schematic core, so the layout was not the cause (signoff sim signoff/channel.toml core, with and without --schematic). At the crossings it reached 0.59% at ff, 70 C, 1.62 V and 0.52% at fs, 70 C (crossings/crossings.toml, schematic).

## Cause

The CSA's DC gain A is about 62 to 64 dB (csa_loop.dc_gain_csa_db: 63.8 dB at tt, 62.6 dB at ff), and the network itself sets it: OUT drives R0/8 into Y and R0 into IN, so the load is R0/9 and A is gm1 R0/9. IN then follows OUT by -1/A, and the 14 pF detector holds a charge Cdet Vin = -Cdet Vout/A that returns as OUT decays. The CSA tail therefore decays as R0 (Cf + Cdet/A), which is 3 to 4% slower than the replica's zero at R0 Cf. The replica cannot copy it, because the detector is on IN only. With the detector cut to 2 pF in a scratch copy of the bench the residual at ff fell from 0.485% to 0.058%, and with no leakage it rose to 0.565%, which confirms the mechanism. The 150 fC residual is smaller, because Mf saturates and the tail is then set by I_sat.

## Attempts

1. Longer cascodes (XMNC and XMPC at L 1.5 instead of 0.5, scratch copy). The DC loop gain stayed at 62.7 and 62.3 dB, and the residual at ff was 0.505% and 0.475%. The cascodes are not what limits A, the network's own load is.
2. Cpz units 3% larger in area than Cf (12.28 um). The residual at 15 fC moved to 0.39% at ff, -0.12% at ss and -0.18% at tt. The tail holds a positive part near 1 us and a negative part near 4 us, so it does not move as one.
3. Cpz units 4% larger (12.34 um), taken. The residual is -0.20%, -0.26% and +0.34% at tt, ss and ff on the extracted core, and from -0.27% to +0.36% at the six crossings (schematic core). More gm in M1 was not tried, because a wider M1 lowers VSG(M1) below the 0.95 V that the CSA's top swing needs at fs, 70 C.

## Fix

Each Cpz unit is 12.34 x 12.34 um, 4% more area than the Cf unit, in the same array and with the same wiring. The zero then sits near R0 (Cf + Cdet/A) at the middle of its corner spread. The cancellation is set for the 14 pF detector of the specification. The larger Cpz raises the channel's gain by about 3% and its 150 fC undershoot to 0.45% at ss (pulse bench, extracted core), and the fault that drops one Mpz unit now moves the core residual to -0.50 to -0.70% at tt, ss and ff, outside the row.

The oversize was later raised to 7.7% (12.56 um units), because the same finite loop gain also leaves an early positive tail at ff that no zero cancels, and the slow tail now balances it (core-residual-fast-low-supply.md).
