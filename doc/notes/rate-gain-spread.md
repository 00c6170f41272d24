# Energy resolution without the gain spread

The model gave the same energy resolution at 1 kHz and at 40 kHz, 9.72% FWHM at tt (model bench on 35a6180). Yet a pulse's gain depends on the CSA level where it arrives (rate-unit-state-gain.md). In the 1 ms transistor train at tt, the 29 pulses with 2 us clear before them and a whole 600 ns window after peak at 327.8 to 338.1 mV, 1.05% rms (rate bench at tt on ff9ee59, extracted core). On its own that is about 2.5% FWHM, which the energy resolution left out.

## Fix

The energy resolution now adds the spread of R, the gain against the CSA level from the pile-up block runs, over the pulses of a seeded 4000-pulse Poisson train of the model at that rate that pile-up inspection keeps. Its rms times 2.355 goes in quadrature with the APD statistics, the ENC and the baseline spread. The rate bench prints the transistors' and the model's spread of the same clean pulses side by side (1.05% and 0.95% rms at tt) and the row rate_spread_difference holds their difference.

With the spread the model gives 9.73% FWHM at 1 kHz and 10.56% at 40 kHz at tt, against 9.72% without it at both rates (model bench at tt on ff12e76). At ff the CSA's top swing is lowest (394 mV), more pulses of a burst reach the levels where R falls off, and 40 kHz gives 11.53% (model bench at ff on ff12e76), against 10.06% at ss. doc/model_records.md holds the gain term from 1 to 100 kHz. The model's own train also holds far more pulses than the 37 of the transistor run, so its spread (1.76% rms at 40 kHz at tt) includes the rare bursts that take the CSA near its rail, which the transistor run does not hold.
