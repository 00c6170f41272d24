# Channel model

cairn_shaper/model.py writes the channel as a chain of transfers from the detector current to SHOUT, and cairn_shaper/modelbench.py (the `model` bench of signoff/channel.toml) makes the block runs that give its parameters at each corner. The bench runs the decks of benches/model/ on the sign-off's own header and netlist, so the drawn core is the extracted one, fits them, writes model_parameters.json into its run folder, builds the model from that file alone, and then runs the channel's 150 fC and 15 fC pulses on the same netlist to compare. It never reads a constant fitted to the channel's pulse.

## The chain

The small-signal chain comes from one AC run of the channel (benches/model/ac.sp). The channel is put together from its blocks there, with a 0 V ammeter between the network's Y and the shaper's input, so every stage is measured with its real source and load:

| stage | transfer | what it holds |
|---|---|---|
| network | current into Y per detector current | the CSA, Cf and Mf, and the eight Cpz and Mpz units, so the pole-zero cancellation and its residual |
| stage A | SA per current into Y | the transimpedance stage as a closed loop |
| stage B | SHOUT per SA | the inverting stage as a closed loop |
| csa | CSAOUT per detector current | the CSA alone, for its own figures and its level |

Each transfer is a vector fit in pole-residue form over 300 Hz to 20 MHz, with the lowest order whose largest relative error stays within 0.5% (four to ten poles, complex pairs included). Neither shaper stage is an RC pole. Stage A and stage B are bandwidth-limited loops, and a chain of real poles with the right DC gain peaks 30% low (DR21). The product of the three chain stages is expanded into its own poles and residues, so the shaped pulse is a sum of exponentials, convolved with the fixture's 2 ns charge pulse.

The channel's gain grows with amplitude. At tt the 150 fC peak is 5.0% above 10 times the 15 fC peak, both with 5 nA. The CSA's loop takes the charge off the detector faster at large pulses, so the network passes more of it into Y within the peaking time. benches/model/frontend.sp measures this in the front end alone. Y is held at its operating point by 1 uF, 15, 50, 100, 150, 200 and 250 fC are injected, and the current into Y is weighted by the idle shaper's response. A quadratic in charge through these six gains gives the front end's factor F(q) against its small-signal limit, about 1.04 at 150 fC at tt. The gain follows the units' state rather than the pulse alone, so a pulse that arrives with the CSA still up from an earlier one is given the increment of q F(q) from the charge that the CSA level stands for (doc/notes/rate-unit-state-gain.md). The shaper stays at its idle transfers. See ../notes/model-large-signal-gain.md for the shaper terms that were tried and left out.

## Other parameters

| parameter | block run | use |
|---|---|---|
| unit I-V, R0 and I_sat at 0.5 V | benches/model/unit.sp, one rf_unit at the channel's own VG, VREF and VWELL | the units' current law I_sat tanh(V / (R0 I_sat)) for the CSA level |
| replica mismatch | benches/model/replica.sp, 32 separate units with the kit's mismatch switched on | sigma of one unit's resistance, and from it the residual's sigma |
| top swing | benches/model/swing.sp, 30 fC every 0.5 us until the CSA rails | the CSA level above idle at which its step falls to 90% |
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
| CSA level | the CSA output integrated through the units' current law, sampled before each arrival; each charge steps it by the largest front-end run's own CSA step per charge |
| energy resolution | APD statistics, ENC and the baseline spread at 511 keV added in quadrature |

The baseline spread is the rms of the tails that earlier pulses leave under a pulse (Campbell's theorem on the modelled pulse from 1 us after its arrival). Pulses that arrive within 1 us of another are counted as rejected pile-up and are not in the spread.

## APD and crystal figures

The energy resolution uses these figures, taken from the master's thesis "Development of element technologies for a high-resolution, high-speed PET using avalanche photodiodes" (Tokyo Institute of Technology, 2009):

- 511 keV in an LYSO pixel read by a reverse-type APD at gain 50 gives 16 fC (section 4.7, chip design parameters), so 2000 primary electron-hole pairs.
- The excess noise factor F is about 2.3 at gain 50 and grows as M^x for gains of 10 to 100 (section 3.2.3).
- The 2 x 2 mm APD pixel has 13 to 15 pF and 0.5 to 1.3 nA of dark current at gain 50 (section 4.5.2, table 4.2), which the 14 pF detector and the 5 nA leakage of the specification cover.

This channel takes 511 keV as 100 fC, two thirds of its 150 fC full scale, so the APD runs at a gain of about 310. F = 3.4 there is the thesis's M^x law through F = 2.3 at gain 50, extrapolated beyond the range that the thesis states. The statistical term is then 2.355 sqrt(F / 2000) = 9.7% FWHM. That happens to equal the 9.7% FWHM that the same thesis measured at 511 keV with one LYSO pixel and one APD (section 4.8, figure 4.60). The crystal's own intrinsic resolution is not added.

## Results

The model bench's figures at tt, ss and ff, from `signoff sim signoff/channel.toml model` on the extracted core, are in the datasheet with the run that made them. `make records` writes the longer tables from the model to ../model_records.md.
