# Channel model

cairn_shaper/model.py writes the channel as a chain of transfers from the detector current to SHOUT, and cairn_shaper/modelbench.py (the `model` bench of signoff/channel.toml) makes the block runs that give its parameters at each corner. The bench runs the decks of benches/model/ on the sign-off's own header and netlist, so the drawn core is the extracted one, fits them, writes model_parameters.json into its run folder, builds the model from that file alone, and compares it with the channel's own 150 fC and 15 fC pulses on the same netlist. It never reads a constant fitted to the channel's pulse.

## The chain

The small-signal chain comes from one AC run of the channel (benches/model/ac.sp). The channel is put together from its blocks there, with a 0 V ammeter between the network's Y and the shaper's input, so every stage is measured with its real source and load:

| stage | transfer | what it holds |
|---|---|---|
| network | current into Y per detector current | the CSA, Cf and Mf, and the eight Cpz and Mpz units, so the pole-zero cancellation and its residual |
| stage A | SA per current into Y | the transimpedance stage as a closed loop |
| stage B | SHOUT per SA | the inverting stage as a closed loop |
| csa | CSAOUT per detector current | the CSA alone, for its own figures and its level |

Each transfer is a vector fit in pole-residue form over 300 Hz to 20 MHz, with the lowest order whose largest relative error stays within 0.5% (four to ten poles, complex pairs included). Neither shaper stage is an RC pole. Stage A and stage B are bandwidth-limited loops, and a chain of real poles with the right DC gain peaks 30% low (DR21). The product of the three chain stages is expanded into its own poles and residues, so the shaped pulse is a sum of exponentials, convolved with the fixture's 2 ns charge pulse.

The channel's gain grows with amplitude. At tt the 150 fC peak is 5.0% above 10 times the 15 fC peak, both with 5 nA. The CSA's loop takes the charge off the detector faster at large pulses, so the network passes more of it into Y within the peaking time. benches/model/frontend.sp measures this in the front end alone. Y is held at its operating point by 1 uF, 15, 50, 100, 150, 200 and 250 fC are injected, and the current into Y is weighted by the idle shaper's response. A quadratic in charge through these six gains gives the front end's factor F(q) against its small-signal limit, about 1.04 at 150 fC at tt. The shaper stays at its idle transfers. See ../notes/model-large-signal-gain.md for the shaper terms that were tried and left out. The largest run's CSA step per charge is also taken from here, since its units are saturated and lose the least during the rise.

So a pulse from idle peaks at

    A(q) = g q F(q)

where g is the small-signal chain's peak per charge.

## Pulses in a train

Under pile-up a pulse arrives while the CSA is still up from an earlier one, or on its falling edge at SHOUT. Two more decks supply what the model needs there, with Y free:

| block run | deck | what it holds |
|---|---|---|
| pile-up | benches/model/pileup.sp | the core loaded by the shaper, as in the core bench, with stage B's own load (1 pF, the discriminator, the timing path and the VBL follower for the threshold); 15, 100, 150 and 250 fC from idle, and 100 fC following 100 fC by 0.2, 0.4, 1, 2, 4 and 8 us and 250 fC by 1, 4 and 8 us, one run per deck (the table is PILEUP_CASES in cairn_shaper/modelbench.py) |
| stage B | benches/model/stage_b.sp | stage B driven by each pile-up run's recorded SA, as a PWL source on SA, through its own R_in and into its own load |

SHOUT is taken from the stage B runs. Every corner of a PWL source is a breakpoint that cuts the simulator's time step, so the recorded SA is thinned first: a corner is left out where the straight line through its neighbours passes within 10 uV of every recorded sample, which keeps the edges as recorded. A 100 fC replay then takes about 2000 time points instead of 6900, and its SHOUT stays within 0.1 mV of the replay of every recorded point (scratch run at tt, extracted core). The stage B deck repeats the pile-up run's charges, because stage A's input pair couples Y's swing into VREF, which is stage B's reference (../notes/model-stage-b-reference.md). The largest gap between a stage B run and its pile-up run's own SHOUT is printed as composition_error_pct (100 fC runs) and composition_error_all_pct.

From these runs the model takes four things:

- The form of a pulse, SHOUT normalised to a peak of 1 and sampled for 10 us. Between charges it is a straight line in charge between neighbouring runs, and the idle small-signal chain stands for no charge. Past 10 us the small-signal tail takes over.
- The gain of a second 100 fC pulse against the first one's, R(V), at the CSA level V where it arrives. The second pulse is the pair's run less the run of its first pulse alone. Pairs 1 us apart and more give the table, with straight lines between levels and R(0) = 1.
- The further gain P(d) of a pulse d after the one before, from the pairs 0.2 and 0.4 us apart, which bracket every gap under 600 ns in the seeded rate train. P is 1 from 1 us on.
- The change of the form on a raised CSA, g_V(t). A second pulse of a level pair, normalised to a peak of 1, less the 100 fC form from idle, over 3 us from its arrival. It is measured at 100 fC and added at every charge, as a straight line in V between the pairs, zero at idle, and the highest pair's change holds above it. At tt the second pulse's form 384 ns after its arrival lies 1.1 % of its peak below the form from idle at a CSA level of 82 mV, 2.0 % at 200 mV, 2.2 % at 291 mV and 3.4 % at 531 mV, so a pulse on a raised CSA falls faster (../notes/rate-level-form.md).

A pulse of charge q at the CSA level V, d after the pulse before, is then

    v(t) = A(q) R(V) P(d) (f_q(t) + g_V(t))

and a train is the sum of its pulses. The CSA level is carried from pulse to pulse. Each charge steps it by q times the CSA step per charge, but the step comes in over the CSA stage's own rise (its small-signal response up to its peak, about 0.5 us), and once it is in, the level falls with the units' current law I_sat tanh(V / (R0 I_sat)) against the leakage. The level stops at the CSA's rail, the highest level of the swing run.

At tt, R rises from 1 to 1.018 at 84 mV and 1.033 at 290 mV, stays near 1.03 up to 535 mV, and falls to 0.987 at 670 mV and 0.85 at 758 mV, where the CSA runs into its rail. The pairs give P = 1.015 at 0.2 us and 1.002 at 0.4 us. Note that A(q) still comes from the small-signal chain. The block runs set only the ratios R and P and the form, so a fault in a block shows up in model_agreement and is not followed by the model.

## Other parameters
## Other parameters

| parameter | block run | use |
|---|---|---|
| unit I-V, R0 and I_sat at 0.5 V | benches/model/unit.sp, one rf_unit at the channel's own VG, VREF and VWELL | the units' current law I_sat tanh(V / (R0 I_sat)) for the CSA level |
| replica mismatch | benches/model/replica.sp, 32 separate units with the kit's mismatch switched on | sigma of one unit's resistance, and from it the residual's sigma |
| top swing | benches/model/swing.sp, 30 fC every 0.5 us until the CSA rails | the CSA level above idle at which its step falls to 90% |
| rail | benches/model/swing.sp | the highest CSA level above idle, where a step stops |
| noise densities | benches/model/noise.sp, .noise of the channel at 7, 14 and 21 pF | parallel 1/f and white, series 1/f and white at IN |
| idle levels | benches/model/ac.sp | VG, VREF, VWELL and the idle outputs |

The noise densities are the input-referred current noise at IN, fitted as a/f + b + c f + d f^2 with the weight of each frequency's share of the output noise. a and b are the parallel terms (units, leakage, VG line), c and d the series 1/f and white terms of the input device and everything behind it. Each coefficient is quadratic in the detector capacitance through the three runs, which gives ENC against detector capacitance.

## Figures

| figure | definition |
|---|---|
| peak, peaking | modelled SHOUT peak, and its time from the charge's centroid |
| pz_residual_pct | signed extreme of the modelled tail from 1 us after the peak, in percent of the peak |
| replica_residual_sigma_pct | unit sigma x sqrt(1 + 1/8), times the DC transimpedance over tau_f and the gain |
| enc_e | ENC at 14 pF from the four densities and the modelled transfer, 100 Hz to 100 MHz |
| dc_transimpedance | SHOUT shift per ampere of mean input current (0.84 mV/nA at tt) |
| baseline shift | DC transimpedance x rate x charge, valid below the latch rate |
| latch rate | (I_sat - leakage) / charge, the mean rate that uses up the units' saturated current |
| CSA level | the CSA output before each arrival, as in the train above |
| gain spread | rms of R(V) over the pulses of the model's own seeded Poisson train (4000 pulses) that pile-up inspection keeps, times 2.355 |
| energy resolution | APD statistics, ENC, the baseline spread and the gain spread at 511 keV added in quadrature |
| piled_peak_deviation_pct, piled_level_deviation_pct | the model's train of each piled pair against the pile-up run: the peak after the second arrival and the level at it, in % of the single peak, the worse of the two pairs |
| csa_level_deviation_mv, level_gain_deviation_pct | the model's CSA level before each second pulse of the level pairs against the run's own, and what the difference does to R, up to the top swing |
| block_peak_deviation_pct | the model's 100 fC peak from idle against the pile-up run's |

The baseline spread is the rms of the tails that earlier pulses leave under a pulse (Campbell's theorem on the modelled pulse from 1 us after its arrival). Pulses that arrive within 1 us of another are counted as rejected pile-up and are not in either spread.

The gain spread follows the CSA level. At 1 kHz almost every pulse finds the CSA at idle, and at 40 kHz about a third arrive within 10 us of another, a few percent high, while a burst that takes the CSA near its rail gives a few low ones. Its rms is a fair width only for a Gaussian, and this distribution is skewed, so the term is a rough FWHM. The rate bench prints the transistors' and the model's spread of the peaks of the same clean pulses (2 us clear before, a whole window after) side by side, with the model's own gain spread at the bench's rate.

## APD and crystal figures

The energy resolution uses these figures, taken from the master's thesis "Development of element technologies for a high-resolution, high-speed PET using avalanche photodiodes" (Tokyo Institute of Technology, 2009):

- 511 keV in an LYSO pixel read by a reverse-type APD at gain 50 gives 16 fC (section 4.7, chip design parameters), so 2000 primary electron-hole pairs.
- The excess noise factor F is about 2.3 at gain 50 and grows as M^x for gains of 10 to 100 (section 3.2.3).
- The 2 x 2 mm APD pixel has 13 to 15 pF and 0.5 to 1.3 nA of dark current at gain 50 (section 4.5.2, table 4.2), which the 14 pF detector and the 5 nA leakage of the specification cover.

This channel takes 511 keV as 100 fC, two thirds of its 150 fC full scale, so the APD runs at a gain of about 310. F = 3.4 there is the thesis's M^x law through F = 2.3 at gain 50, extrapolated beyond the range that the thesis states. The statistical term is then 2.355 sqrt(F / 2000) = 9.7% FWHM. That happens to equal the 9.7% FWHM that the same thesis measured at 511 keV with one LYSO pixel and one APD (section 4.8, figure 4.60). The crystal's own intrinsic resolution is not added.

## Rate bench

The rate bench (`signoff sim signoff/channel.toml rate --corner tt --samples 0`) runs the channel under a seeded Poisson train of 100 fC at 40 kHz for 1 ms beside the model's block runs, and then feeds the model the same arrivals. It compares every pulse's peak and the SHOUT level just before it, and the spread of the peaks over the clean pulses. Four rows hold it at tt, with limits derived term by term in signoff/channel.toml from the model bench's block-run checks:

| row | figure | limit | tt |
|---|---|---|---|
| rate_peak_difference | largest peak difference, % of the single peak | 2.73 % | 1.14 % (pulse 32) |
| rate_train_difference | the same, less the first pulse's own | 2.06 % | 0.25 % (pulse 32) |
| rate_level_difference | largest level difference before a pulse | 1.27 % | 0.64 % (pulse 26) |
| rate_spread_difference | spread of the clean pulses' peaks, transistors against model | 0.68 % | 0.04 % (1.14 against 1.10 % rms) |

The tt values come from `signoff sim signoff/channel.toml rate --corner tt --samples 0` on 59060d4, model against extracted core. The first pulse, which arrives from idle, is 0.89% high in the transistors, most of it the discriminator's kick-back and the timing path's switch-on (../notes/rate-cancelling-errors.md, ../notes/zc-shout-load.md). Before the model took the form on a raised CSA, the same bench gave 1.16, 0.55, 1.28 (pulse 7) and 0.05 % on 8c9bc72 (../notes/rate-level-form.md).

## Run time

Both benches run their decks two at a time, each ngspice run on one thread. Each stage B replay starts as soon as its pile-up run is done, and the longest runs go first. Every run's time goes into the bench's log as `block run NAME: SECONDS s`. At tt, on a machine shared with other simulations (load about 6 on 8 cores), a pile-up run takes 15 to 30 s, a stage B replay 15 to 40 s, the front end's six runs about 105 s and the swing run about 60 s. The model bench took 472 s, against 1050 s with its runs one after the other and every recorded SA point a corner of the replay's source (`signoff sim signoff/channel.toml model --corner tt --samples 0`, before on 8c9bc72 and after on 59060d4). The rate bench's 1 ms train takes most of one lane, and the bench took 732 s against 1798 s. The train itself went from 842 s to 459 s when its step was allowed to grow from 10 to 50 ns (benches/rate.sp).

## Results

The model bench's figures at tt, ss and ff, from `signoff sim signoff/channel.toml model` on the extracted core, are in the datasheet with the run that made them. `make records` writes the longer tables from the model to ../model_records.md.
