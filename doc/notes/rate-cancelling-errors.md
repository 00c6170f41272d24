# Two model errors that cancelled in the rate row

The rate row (largest peak difference between the model and the transistors in the seeded 1 ms train of 100 fC at 40 kHz) passed at 3.06% against 3.5%, but only because two errors of opposite sign cancelled (rate bench at tt on 5b15aab, model against extracted core). On the first pulse, which arrives from idle, the model was 1.04% low. On pulse 7, 384 ns after pulse 6, it was high: level 142.3 against 127.4 mV and peak 376.0 against 366.1 mV. Less the first pulse's error, the train alone added 4.10%, while the row's derivation left 1.5% for train terms and none for piled pulses.

## Causes

The model's pulse was the idle small-signal shape scaled to its amplitude. A full-size pulse falls faster than that shape, so on the falling edge 250 to 450 ns after its arrival the model stood 4 to 11 mV high, and a piled pulse rode on too high a level. Its amplitude on a raised CSA came from the held-Y front-end run, which takes away Y's 35 mV swing on the linear Mpz units, the very thing that changes the gain with the CSA level.

The model's error on an isolated 100 fC pulse is the discriminator's kick-back. When HIT fires, the discriminator's input pair switches and kicks SHOUT up. In the Y-free pile-up run with the discriminator on SHOUT the 100 fC peak is 327.5 mV, and with its sink parked and no discriminator 324.7 mV (scratch runs of benches/model/pileup.sp at tt on the rate bench's netlist, extracted core). At 15 fC the two differ by 0.13% only, as the discriminator fires late on the pulse. The model's chain comes from an AC run with the discriminator idle, so its 100 fC peak is 324.4 mV. Note that the core bench parks the same sink and has no discriminator, so its SHOUT is about 0.85% lower than the channel's at 100 fC.

## Fix

The pile-up and stage B block runs (doc/blocks/model.md) now give the model each pulse's form at its own charge, with Y free and stage B's own load, the gain R against the CSA level, and the further gain P of a pulse on an earlier one's falling edge. The amplitude from idle still comes from the small-signal chain, so the kick-back stays a known model error of about 1%, within model_agreement. It is not calibrated out, because a gain taken from the composed runs would follow a fault in the shaper as well.

With the same train (rate bench at tt on ff9ee59, model against extracted core) the largest peak difference is 1.59% (pulse 32), of which 1.06% is the first pulse's own error and 0.52% comes from the train. The level before pulse 7 is 130.4 against 127.4 mV, the largest level difference at 0.93% of the single peak. The rows now hold the train's own difference, the level before each pulse and the spread of the peaks, each with a limit derived term by term in signoff/channel.toml, and rate_peak_difference gives its piled pulses their own terms (2.73%, re-derived from 3.5%).
