# Core residual at ff

`make crossings` on 2d9f734 gave a residual tail at SA of 0.505% of the SA peak at ff, 70 C,
1.62 V with R and C low, against the 0.45% of the core_residual row (extracted core). The
sign-off of 2d9f734 then gave +0.471% at ff itself (after 15 fC, with +0.214% at tt and
-0.246% at ss after 150 fC), so the row missed at a corner too. Before rbias's units moved
into the core and the timing path was added on SHOUT, the same crossing gave 0.36% and ff
gave +0.33%.

## What the tail is made of

The row takes the extreme of the SA tail from 1 us after the peak. With the Cpz units 4%
larger than Cf, the extreme after 15 fC sat exactly at the start of that window at every
corner, and the tail had two parts of opposite sign (core bench at ff, extracted core,
values in % of the SA peak):

| time after the peak | 0.7 us | 1 us | 1.5 us | 2 us | 3 us | 4 us | 6 us |
|---|---|---|---|---|---|---|---|
| ff, 15 fC | +0.98 | +0.47 | +0.13 | -0.05 | -0.16 | -0.15 | -0.07 |
| tt, 15 fC | +0.56 | +0.21 | +0.10 | -0.02 | -0.11 | -0.12 | -0.07 |

The late negative part is the slow pole-zero tail, which the Cpz oversize sets. The early
positive part decays with about 0.5 us and is not a pole-zero error. It comes from the CSA's
finite loop gain with the 14 pF detector: the charge the detector holds while the loop
settles reaches Cf and Mf late, and the replica copies that late current into Y. With the
detector cut to 2 pF in a scratch copy of the ff run deck, the value at 1 us fell from +0.47
to -0.06% and the whole tail was a small negative pole-zero tail. The part grows as the CSA
loop slows, and csa_loop gives its lowest unity-gain frequency at ff (1.15 MHz against 1.31
at tt and 1.45 at ss with the final Cpz, `signoff sim signoff/channel.toml csa_loop --corner
ff --samples 0`), at 70 C where M1's gm at its fixed current is lowest. The same ff deck at
27 C gave +0.41%, and at ff with R0 10% higher (rbias's XRP and XRL 10% longer) it gave
+0.46%, so R0 accounts for little of it. What raised ff from +0.33% when rbias's units moved
into the core was not isolated further.

A zero cannot cancel this early part. Raising the CSA's loop gain at 1 MHz would, but M1's
VSG already sets the top swing at fs, 70 C, and the channel draws 646 of its 650 uW (sign-off
of 2d9f734).

## Attempts

All on scratch copies of the run decks of `signoff sim signoff/channel.toml core` and
`signoff sim crossings/crossings.toml core --corner ff_hot_low`, with the extracted core and
only the named change.

1. VG held by a 10 nF capacitor, to see whether VG's movement (5.8 mV after 15 fC at ff,
   24 mV after 150 fC, through the units' gate capacitance) was the cause. The residual at
   ff rose to +1.21%. With VG held and a 2 pF detector it was -0.15%, so VG's movement was
   not the cause but a partial relief.
2. VG bootstrapped from OUT by 1 pF and 2 pF. The residual at ff rose to +0.61% and +0.72%.
3. Larger Cpz units, so that the slow tail goes further negative and balances the early
   part inside the window (figures after 15 and 150 fC, the row's figure is the larger):

| Cpz side | area over Cf | tt | ss | ff | ff, 70 C, 1.62 V |
|---|---|---|---|---|---|
| 12.34 um | 4.0% | +0.21 | -0.25 | +0.47 | +0.51 |
| 12.46 um | 6.0% | -0.19 | -0.27 | +0.36 | +0.40 |
| 12.52 um | 7.1% | -0.22 | -0.29 | +0.31 | +0.34 |
| 12.55 um | 7.6% | -0.24 | -0.30 | -0.30 | +0.31 |
| 12.58 um | 8.1% | -0.25 | -0.30 | -0.32 | -0.30 |

Near 7.7% the early part at ff and the slow tail at every corner are about equal in size,
which is the smallest worst case this lever gives.

## Fix

Each Cpz unit is 12.56 x 12.56 um, 7.7% more area than Cf. `make gds` draws it on the same
pitch, and `signoff run signoff/core.toml -j 1` passed DRC, LVS and extraction with it (the
run ended SIGNOFF FAIL on two pending rows that no longer fail and on the row whose load is
not drawn yet). On the extracted core, each row from `signoff sim signoff/channel.toml BENCH
--corner C --samples 0` unless named:

| run | tt | ss | ff |
|---|---|---|---|
| core residual (core) | -0.247% | -0.299% | -0.314% |
| core residual at ff, 70 C, 1.62 V, R and C low (`signoff sim crossings/crossings.toml core --corner ff_hot_low --samples 0`) | | | -0.294% |
| undershoot after 150 fC (pulse) | 0.48% | 0.55% | 0.28% |
| undershoot after 15 fC, no leakage (pulse_small) | 0.41% | 0.30% | 0.52% |
| recovery after 150 fC (pulse) | 19.1 us | 24.4 us | 13.4 us |
| peaking time (pulse) | 209.3 ns | 216.4 ns | 209.0 ns |
| phase margin (csa_loop) | 99.7 deg | 100.4 deg | 98.9 deg |

The row now holds with about 0.14% to spare at the corners. At the other crossings of crossings/crossings.toml
the core residual is -0.299% (ss_cold_high), -0.312% (ss_rc_low), -0.337% (ff_rc_high),
-0.286% (sf_cold) and -0.334% (fs_hot), against -0.25, +0.30, -0.30, -0.24 and +0.42% in
doc/crossings.md, and the undershoot after 15 fC there is 0.28 to 0.53%. The full-scale
pulse undershoots by 0.58, 0.55 and 0.27% at ff_rc_high, sf_cold and fs_hot (0.53, 0.50 and
0.18% before) and recovers in 35.6, 30.8 and 11.0 us (`signoff sim crossings/crossings.toml
BENCH --corner NAME --samples 0`, extracted core). At tt the linearity bench gives an INL of
0.68% and the gain bench 3.25 mV/fC. The 150 fC peak at tt is 502 mV.

The cost is in the rows the slow tail reaches. Against the sign-off of 2d9f734 (4% Cpz), the
undershoot rose from 0.42, 0.48 and 0.21% to 0.48, 0.55 and 0.28% after 150 fC and from 0.25,
0.15 and 0.35% to 0.41, 0.30 and 0.52% after 15 fC, still well inside 1%, and the gain rose
by about 2%. Over 30 mismatch samples at tt the undershoot spans 0.41 to 0.56% after 150 fC and
0.39 to 0.47% after 15 fC (`signoff sim signoff/channel.toml pulse --corner tt --samples 30
-j 2`, and pulse_small likewise), against 0.37 to 0.47% and 0.22 to 0.30% before. The
peaking time at tt moved from 207.9 ns (the same command on 8c9bc72) to 209.3 ns, 0.7 ns
inside its 210 ns limit, which leaves little room for a later change that slows the
shaping.

The fault that drops one Mpz unit (tests/faults/drop_mpz_unit.patch, on a patched copy with
`make gds` rebuilt) gives a core residual of -0.80, -0.66 and -1.00% at tt, ss and ff, outside
the row at every corner. With the larger Cpz the same fault now also takes the undershoot
after 15 fC past 1% (1.18, 1.01 and 1.37% at tt, ss and ff, pulse_small bench), while the
undershoot after 150 fC stays inside (0.64, 0.68 and 0.51%, pulse bench).

What was not run: the model, rate, timing, hits and noise benches, and `make crossings` as a
whole (the core and pulse_small benches ran at all six crossings and the pulse bench at its
three). The model is built from block runs and picks up the new Cpz, but its agreement rows
were not rerun.
