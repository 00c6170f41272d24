# CSA level in the model's train

The model carries the CSA output level from pulse to pulse, and a pulse's gain is read from the pile-up block runs at that level. Against the pile-up runs (tt, extracted core) the first version put the level 15 to 39 mV low: 272 against 290 mV 1 us after 100 fC, 69 against 84 mV after 8 us, and 729 against 758 mV 1 us after 250 fC. In the rate train the worst pulse was 36 mV low (rate bench at tt, seed 511).

## Cause

Each charge stepped the level at its arrival, and the units' current law discharged it from there. The CSA output takes about 0.5 us to reach its step (the pile-up run's 100 fC pulse is at 248 mV after 0.2 us and tops out at 296 mV after 0.6 us), and it discharges only a little on the way up. So the model started the decay 0.5 us early.

## Fix

A step now comes in over the CSA stage's own rise, its small-signal response from the AC run up to its peak (0.51 us at tt), and the decay starts when it is in. A pulse that arrives during another's rise sees the part of that step that has come in. The model's levels are now 1 to 18 mV low against the pile-up runs up to the top swing, which moves R by at most 0.15% (csa_level_deviation_mv and level_gain_deviation_pct, model bench at tt), and the worst pulse of the rate train is 19 mV off (rate bench at tt).
