# SHOUT level on the falling edge of a pulse on a raised CSA

The first rate run with the timing path on SHOUT missed rate_level_difference with 1.28% of the single peak against 1.27% (`signoff sim signoff/channel.toml rate --corner tt --samples 0` on 8c9bc72, model against extracted core). The worst pulse is pulse 7, 384 ns after pulse 6. Before it SHOUT stands at 128.4 mV in the transistors and 132.5 mV in the model. Pulse 6 arrives 8.1 us after pulse 5, with the CSA still 119 mV up, and its peak is 332.3 mV in the transistors and 328.8 mV in the model. So the model is 1.0% low at the peak and 1.3% high 384 ns later. Before the timing path was merged the row gave 0.93% at the same pulse on ff9ee59 (rate-cancelling-errors.md) and 1.02% on the merge of the model branch.

## Cause

The model drew every pulse with the form of a pulse from idle and took only the gain R from the CSA level. A pulse on a raised CSA also falls faster. In the level pairs of the pile-up block runs (second pulse less the first pulse's run alone, normalised to its peak), the form 384 ns after the arrival lies below the form from idle by:

| CSA level | pair | below the form from idle at 384 ns |
|---|---|---|
| 82 mV | 100 fC, then 100 fC 8 us later | 1.1 % |
| 200 mV | 100 fC, then 100 fC 4 us later | 2.0 % |
| 291 mV | 100 fC, then 100 fC 1 us later | 2.2 % |
| 531 mV | 250 fC, then 100 fC 8 us later | 3.4 % |

These come from the model bench's own block runs in the same rate run. Stage B driven from the recorded SA and the pile-up run's own SHOUT give the same change within 0.03%. At 119 mV the change is about 1.4% of a 332 mV peak, or 4.7 mV, which is the model's 4.1 mV excess less its 1% low peak. The block runs already carry the timing path on SHOUT (its 93 kOhm, 1 pF copy and its preamplifier), as the channel does. Taken out of two pile-up runs, it leaves the change at 384 ns as it was (2.20% without it against 2.21% with it at 263 mV, 1.15 against 1.13% at 82 mV; scratch runs of benches/model/pileup.sp on the same netlist), while the 100 fC peak from idle falls from 323.6 to 321.1 mV. So the timing path is not the cause. The error was there before, and the rise from 1.02 to 1.28% that came with the timing path was not taken apart further.

## Fix

The model now takes the change of the form against the CSA level from the level pairs, over 3 us after the second arrival, and adds it to the form of every pulse at the CSA level where it arrives (doc/blocks/model.md). Nothing is taken from the channel's own pulse or train. The rate bench at tt on 4f8b18e then gives 0.57% for the level row, 1.09% for the peak row, 0.32% for the train row and 0.02% for the spread row, and on 59060d4, whose train runs at steps up to 50 ns, 0.64, 1.14, 0.25 and 0.04%. The worst level is now before pulse 26, 284 ns after pulse 25, where the model's pulse from idle is about 0.7% low. The model bench's piled_peak_deviation_pct goes from -2.33% to -1.80% at tt, and its other figures stay as they were (model bench at tt on 8c9bc72 and on 59060d4, extracted core).
