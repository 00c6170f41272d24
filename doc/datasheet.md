# cairn-shaper datasheet

cairn-shaper is a readout channel for one avalanche photodiode of a PET detector module, designed at transistor level on SKY130. A folded-cascode charge-sensitive amplifier (CSA) integrates the detector charge on a 0.3 pF feedback capacitor, which an NMOS feedback unit discharges with a 2 us time constant. A pole-zero network of eight copies of that unit and eight capacitor units, on the same gate and well, turns the CSA step back into a current of eight times the detector current, so the 2 us tail is cancelled at every corner and amplitude. A two-stage CR-RC2 shaper makes a 200 ns semi-Gaussian pulse of about 3.3 mV/fC on SHOUT, and a continuous-time discriminator with hysteresis raises HIT while SHOUT is above a threshold set on the VTH pin. A zero-crossing comparator, armed by HIT, raises TOUT a fixed time after the peak of each pulse, for time-of-flight. The channel runs from one supply of 1.62 to 1.98 V and one 10 uA reference current, at 0 to 70 C, and has no trim.

```
            Cf (1 unit)
          +----||-----+
          |  Mf (1)   |           Cpz (8 units)
 IN ------+---/\/\----+--[ csa ]--+----||----+
 14 pF detector           CSAOUT  |  Mpz (8)  |-- Y --[ stage A ]-- SA --[ stage B ]-- SHOUT --[ disc ]-- HIT
 + leakage                        +---/\/\----+   (virtual ground)                  |             |
                                                                                   |   VTH ------+
                                                           SHOUT, R_l C_l copy --[ zc ]-- TOUT (armed by HIT)
 VG     <-- [ rbias: two strings of four core units against poly, loop amplifier ]
 VREF, VWELL, 5 uA references <-- [ bias: cascoded mirrors, replicas of the CSA input device ] <-- IBIAS
 VBL    <-- [ follower of VREF ]
```

The netlists are in cells/ (top level cells/channel.spice), and each block is described in doc/blocks/. The CSA's signal devices, Cf, Mf, the pole-zero network and rbias's eight units form the core, which is drawn by layout/core.py. Every other block is still a schematic netlist.

## Runs

Every figure in this datasheet names the run that made it and whether it comes from the extracted core, the schematic or the model.

| run | what was run | what was simulated |
|---|---|---|
| S4 | `signoff run` on signoff/channel.toml, signoff/core.toml and signoff/weakest_crossing.toml in one `bash .ci/run` on a clean clone of commit d1a7f30, with an empty HOME | the Magic extraction of the core (C only) with the other blocks as schematic netlists carrying their estimated wire loads, except the CSA phase margin; the model built from block runs on the same netlist |
| X4 | `make crossings` on commit 2a069aa, whose cells, benches and layout are those of d1a7f30 but for a comment in cells/ota.spice | the extracted core with the other blocks as schematic netlists with their wire loads, except the csa_loop bench, which runs the schematic core with its extracted wiring lumped as in S4 |

Nothing else ran on the machine during S4, so the bench times in its CI log are those of 8 busy cores. X4 ran before it.

## Pins

| pin | direction | needs | drives or provides | in the benches |
|---|---|---|---|---|
| IN | in | a detector to VSS that draws its signal and leakage current out of the pin (electrons arrive at IN), 14 pF, leakage up to 5 nA, DC coupled | sits at VREF, the supply less VSG of the CSA input device (0.730 V at tt, P1) | 14 pF to ground, a 2 ns charge pulse and a DC leakage, both drawn out of IN |
| SHOUT | out | at most 1 pF of load besides the discriminator | positive-going pulse from a baseline 6.9 mV above VBL at tt (H1) | 1 pF to ground |
| HIT | out | one standard-cell input | CMOS level, high while SHOUT is above VTH | one sky130_fd_sc_hd__inv_1 |
| TOUT | out | one standard-cell input | CMOS level, rises at the zero crossing of a pulse that raised HIT, falls with HIT | one sky130_fd_sc_hd__inv_1 |
| VTH | in | a fixed step above VBL, from a low-impedance or decoupled source | the gate of the discriminator's input device | VBL plus 25 mV through 1 kOhm |
| VBL | out | a load of at least 1 MOhm to either rail and 2 to 5 pF | a buffered copy of VREF, the level that the SHOUT baseline follows | 2 pF of wiring and the VTH source |
| IBIAS | in | 10 uA into the pin | the reference of every bias current in the channel | 10 uA from VDD with 10 MOhm in parallel |
| VDD | supply | 1.62 to 1.98 V | | a source, held or ramped over 10 us in the start-up bench |
| VSS | supply | ground | | node 0 |

HIT is driven by an inverter inside the discriminator and has been simulated with one sky130_fd_sc_hd__inv_1 as its load. The VBL follower runs on 5 uA of output current and has been checked only with the loads in the table, where its loop keeps at least 63.5 degrees of phase margin (schematic, doc/blocks/ota.md), so VBL must not be used to supply other circuits. With no capacitance on VBL the loop's margin at ss falls below 60 degrees.

## Operating conditions

| condition | value | in the benches |
|---|---|---|
| supply VDD | 1.62 to 1.98 V | 1.8 V at tt, 1.62 V at ss, 1.98 V at ff, and both ends at tt in the hits bench |
| temperature | 0 to 70 C | 27 C at tt, 0 C at ss, 70 C at ff, and both ends at tt in the hits bench |
| reference current IBIAS | 10 uA | 10 uA, 10 MOhm source resistance |
| detector capacitance | 14 pF | 14 pF |
| detector leakage | 0 to 5 nA | 5 nA, none in the small-pulse, gain and linearity benches, and a step from none to 5 nA in the leakage bench |
| input charge | 150 fC full scale, linear from 15 fC | 3 to 150 fC in 2 ns |
| SHOUT load | at most 1 pF | 1 pF |
| VBL load | at least 1 MOhm, 2 to 5 pF | 2 pF |

The corners are tt (27 C, 1.8 V), ss (0 C, 1.62 V, high R and C) and ff (70 C, 1.98 V, low R and C). Mismatch rows use 30 fixed-seed samples.

## Results

All rows are the specification's rows and the project's own, as held by signoff/channel.toml, signoff/core.toml and signoff/weakest_crossing.toml, and all values come from S4. A blank cell is a corner at which the row is not held. The mismatch rows give the range over the 30 samples.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| undershoot after 150 fC | 0 to 1 % | 0.41 % | 0.47 % | 0.23 % | extracted core |
| undershoot after 150 fC, 30 mismatch samples | 0 to 1 % | 0.37 to 0.45 % | | | extracted core |
| baseline 2 us after the peak | within 0.5 % | -0.076 % | -0.069 % | -0.101 % | extracted core |
| ENC at 14 pF | at most 1200 e | 950 e | 838 e | 1153 e | extracted core |
| INL, 15 to 150 fC, no leakage | at most 1.5 % | 0.46 % | 0.28 % | 0.70 % | extracted core |
| gain sigma/mean, 30 mismatch samples | at most 1 % | 0.73 % | | | extracted core |
| baseline shift with 5 nA | within 20 mV | 4.2 mV | 4.7 mV | 3.7 mV | extracted core |
| power, timing path at idle | at most 650 uW | 646.1 uW | | | extracted core |
| peaking time | 190 to 210 ns | 202.6 ns | | | extracted core |
| hits at 3, 15, 75 and 150 fC | no error | 0 | 0 | 0 | extracted core |
| hits, 30 mismatch samples | no error | 0 | | | extracted core |
| hits at 1.62 and 1.98 V, 0 and 70 C | no error | 0 | | | extracted core |
| hits at ff, 70 C, 1.62 V, and over 30 samples there | no error | | | 0, 0 | extracted core |
| undershoot after 15 fC, no leakage | 0 to 1 % | 0.41 % | 0.30 % | 0.50 % | extracted core |
| undershoot after 15 fC, 30 mismatch samples | 0 to 1 % | 0.37 to 0.47 % | | | extracted core |
| CSA back within 1 % after 150 fC with 5 nA | at most 40 us | 18.6 us | 23.0 us | 13.3 us | extracted core |
| CSA back within 1 % after 150 fC at ff, 27 C, 1.8 V, R and C high | at most 40 us | | | 35.4 us | extracted core, S4 |
| the same, 30 mismatch samples | at most 40 us | | | 31.7 to 39.6 us | extracted core, S4 |
| replica residual at SA (core bench) | within 0.45 % | -0.22 % | -0.23 % | -0.28 % | extracted core, load schematic |
| CSA phase margin | at least 60 deg | 100 deg | 101 deg | 99 deg | schematic core, extracted wiring lumped |
| shaper phase margin, worst loop | at least 60 deg | 71 deg | 76 deg | 66 deg | extracted core |
| rbias loop phase margin | at least 60 deg | 72 deg | 69 deg | 75 deg | extracted core |
| rbias loop phase margin, 30 mismatch samples | at least 60 deg | 70 to 74 deg | | | extracted core |
| start-up after a 10 us ramp | at most 500 us | 290 us | 286 us | 304 us | extracted core |
| model peak against the transistors, 150 fC | at most 2 % | 0.11 % | 1.16 % | 0.87 % | model against extracted core |
| model peak against the transistors, 15 fC, no leakage | at most 2 % | 0.68 % | 1.09 % | 0.51 % | model against extracted core |
| pulse peaks of a 40 kHz train of 100 fC, model against transistors | at most 2.73 % | 1.25 % | | | model against extracted core |
| the train's own part of that difference | at most 2.06 % | 0.37 % | | | model against extracted core |
| SHOUT level before each pulse, model against transistors | at most 1.27 % | 0.54 % | | | model against extracted core |
| spread of clean pulses' peaks, model against transistors | at most 0.68 % rms | 0.04 % | | | model against extracted core |
| TOUT walk, 50 to 150 fC | within 8 ns | 3.0 ns | 3.1 ns | 0.9 ns | extracted core |
| TOUT walk, 30 mismatch samples | within 8 ns | -2.4 to 8.6 ns, 1 outside | | | extracted core |
| TOUT jitter at 100 fC | at most 1 ns rms | 0.28 ns | 0.27 ns | 0.31 ns | extracted core |
| wrong TOUT edges, pulses and start-up | none | 0 | 0 | 0 | extracted core |
| wrong TOUT edges, 30 mismatch samples | none | 0 to 1, in 4 samples | | | extracted core |
| ENC, stretch | at most 800 e | 950 e | 838 e | 1153 e | extracted core |
| undershoot after 150 fC, stretch | at most 0.3 % | 0.41 % | 0.47 % | 0.23 % | extracted core |

The two stretch rows are missed and gate nothing. The peaking time is held at tt only; the same bench gives 209.7 ns at ss and 202.9 ns at ff. The replica residual row is the project's own, with its limit derived in signoff/channel.toml from the 1 % undershoot row; it is met at every corner since the Cpz units were made 7.7 % larger than Cf (doc/notes/core-residual-fast-low-supply.md). The rate and timing rows, the recovery rows at the weakest crossing and the 15 fC model row are the project's own too. The rate rows run the 1 ms train of 40 kHz at tt alone. Two rows miss and are listed in signoff/pending with their causes, the timing rows over mismatch.

Further figures of S4, all on the extracted core:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| peak at 150 fC | 512 mV | 531 mV | 471 mV | pulse |
| gain at 75 fC, no leakage, mean of 30 samples | 3.32 mV/fC | | | gain |
| CSA step at 15 fC | 2.81 mV/fC | 2.53 mV/fC | 3.08 mV/fC | core |
| R0 of one feedback unit | 6.65 MOhm | 7.06 MOhm | 6.07 MOhm | rbias_loop |
| feedback time constant tau_f | 2.00 us | 2.40 us | 1.60 us | rbias_loop |
| saturated current of one feedback unit, I_sat | 15.8 nA | 14.0 nA | 20.1 nA | rbias_loop |
| VG below VDD | 0.39 V | 0.41 V | 0.32 V | rbias_loop |
| Y swing at 150 fC | 61 mV | 57 mV | 65 mV | pulse |

Across the 30 mismatch samples of rbias_loop at tt, R0 spans 6.38 to 6.85 MOhm (sigma 0.099 MOhm, 1.5 %), tau_f 1.91 to 2.06 us and I_sat 15.0 to 16.9 nA (sigma 0.40 nA), read from the samples' post.log files of S4. The first cut of rbias spread R0 by 5.6 % sigma. rbias now compares two strings of four core units, whose middle sits at VREF like Mf, with 2 R0 of poly at a 140 mV drop, and the bench prints R0's parts: the amplifier's offset (0.55 % sigma), the sinks' ratio (0.80 %), the strings' centre against VREF (4.2 mV below it, 1.0 mV sigma) and the strings' units against a unit at VREF (-2.7 %, 0.7 % sigma).

### Model

The model (cairn_shaper/model.py, doc/blocks/model.md) takes its parameters from block runs at each corner and gives the figures that a transistor run can't hold within CI. The pulse of a charge takes its shape from block runs with Y free (the core loaded by the shaper, 15 to 250 fC, and 100 fC pulses 0.2 to 8 us after an earlier one), with stage B driven by the recorded SA waveform, and its gain from the CSA level where it arrives. On a raised CSA the pulse also takes the change of shape that the two-pulse block runs show (doc/notes/rate-level-form.md). The values below are printed by the model bench of S4.

| figure | condition | tt | ss | ff | source |
|---|---|---|---|---|---|
| shaped peak | 150 fC | 511 mV | 537 mV | 466 mV | model |
| DC transimpedance, mean input current to SHOUT | | 0.84 mV/nA | 0.94 mV/nA | 0.74 mV/nA | model |
| latch rate | 100 fC pulses, 5 nA leakage | 108 kHz | 90 kHz | 151 kHz | model |
| baseline shift | 40 kHz of 100 fC pulses | 3.4 mV | 3.8 mV | 3.0 mV | model, transimpedance x 4 nA |
| energy resolution at 511 keV, FWHM | 1 kHz of 100 fC pulses | 9.73 % | 9.73 % | 9.74 % | model |
| energy resolution at 511 keV, FWHM | 40 kHz of 100 fC pulses | 10.57 % | 10.19 % | 12.08 % | model |
| the same without the gain's spread over CSA levels | 40 kHz of 100 fC pulses | 9.72 % | 9.72 % | 9.72 % | model |
| gain spread over CSA levels, FWHM | 40 kHz of 100 fC pulses | 4.16 % | 3.05 % | 7.17 % | model |
| ENC | 14 pF | 971 e | 861 e | 1142 e | model |
| CSA top swing above idle | | 649 mV | 765 mV | 269 mV | model |

The energy resolution at low rate is almost all APD statistics (9.71 % FWHM from 2000 primary pairs and an excess noise factor of 3.4, see doc/blocks/model.md for the sources). At 40 kHz the gain of a pulse depends on the CSA level where it arrives, and that spread adds 4.2 % FWHM in quadrature at tt and 7.2 % at ff, where the top swing is least. The rate bench checks the spread against the transistors' own train at tt (rate_spread_difference). The top swing is where a 30 fC step has fallen to 90 % of its idle size, a conservative bound (doc/notes/rate-unit-state-gain.md). `make records` writes the fine linearity, ENC against detector capacitance and rate tables of the model to doc/model_records.md. The committed tables come from its model runs on the circuits of d1a7f30 (extracted core).

### Timing

The timing figures come from the timing bench of S4. Each charge runs from the idle operating point, from 0.2 us before it to 1.4 us after it with a 2 ns step limit: 3, 9, 10.5, 15, 50, 75, 100 and 150 fC, then two 50 fC pulses 1.2 us apart. A start-up case ramps the supply and runs 1.2 ms. Walk is the TOUT time after the charge at 50 fC less that at 150 fC, split into the crossing's own walk, the comparator's offset crossed on two slopes and its delay. Jitter is the rms noise of SHOUT less its copy from .noise over that difference's slope at the 100 fC crossing.

| figure | tt | ss | ff |
|---|---|---|---|
| walk, 50 to 150 fC | 2.96 ns | 3.12 ns | 0.91 ns |
| crossing term | 0.01 ns | -3.07 ns | 1.31 ns |
| delay term | 2.95 ns | 6.19 ns | -0.41 ns |
| offset term | 0.00 ns | 0.00 ns | 0.00 ns |
| TOUT after the charge at 100 fC | 353.7 ns | 369.5 ns | 345.4 ns |
| delay from the crossing to TOUT at 150 fC | 43.3 ns | 40.4 ns | 47.0 ns |
| noise of SHOUT less its copy | 0.280 mV rms | 0.281 mV rms | 0.273 mV rms |
| jitter at 100 fC | 0.28 ns rms | 0.27 ns rms | 0.31 ns rms |
| channel power at idle | 646.1 uW | 577.8 uW | 715.5 uW |
| channel power, 40 kHz of 100 fC | 647.5 uW | 579.1 uW | 717.2 uW |

Over the 30 mismatch samples at tt walk spans -2.4 to 8.6 ns, one sample outside 8 ns, and four samples give one wrong TOUT edge each, none of them through start-up. In an earlier 30-sample run at a 4 ns step all such edges came from the pulses at the discriminator's firing point, where HIT's own switching kicks the comparator's input and TOUT comes late (doc/notes/zc-firing-point.md). The comparator's offset, taken from the preamplifier's idle output over its gain, has 0.81 mV sigma (-1.1 to 1.8 mV), and TOUT after the charge at 100 fC spreads by 2.2 ns sigma (349.4 to 359.7 ns). Each sample's idle balance point lies 0.07 to 6.5 times the input noise from zero, so a comparator left running at idle would chatter in many of them, which is why it only runs while HIT is high. The comparator's delay is about 43 ns (40.7 to 45.5 ns at 150 fC over the samples), most of it the preamplifier's lag, which is nearly the same on every slope, so it adds little walk. It is far from the 4 to 8 ns that was aimed for, and the offset's sigma of 0.81 mV is above the 0.7 mV aimed for. Both are listed in signoff/pending, with the timing rows over mismatch.

## Figures

`make figures` draws the pulse and timing figures from the runs of a sign-off folder (build/signoff/channel by default) and the two model figures from a model parameter file (MODEL_PARAMETERS, by default the tt file of the same folder). Each title names what was simulated and the run. The pulse figure needs all three corners and fails if one is missing. The figures below were drawn from S4 (`make figures FIGURES_RUN=... RUN_NAME="CI sign-off of d1a7f30"`), the ENC and rate figures from its tt parameter file.

![150 fC pulse at tt, ss and ff](pulse.png)

The left panel is SHOUT above its baseline and the right panel the CSA output above its own, after a 150 fC pulse with 5 nA of leakage. The CSA output comes down at a nearly constant slope for most of its return, because Mf is saturated and discharges Cf with about I_sat less the leakage.

![SHOUT less its copy and TOUT at 15 to 150 fC](timing.png)

The upper panel is SHOUT less its R_l C_l copy, the comparator's input, and the lower panel TOUT, for 15, 50, 100 and 150 fC at tt. TOUT rises about 40 ns after each zero crossing and falls with HIT.

![ENC against detector capacitance](enc.png)

![baseline shift and energy resolution against rate](rate.png)

The rate figure runs from 1 kHz up to the latch rate of 100 fC pulses with 5 nA of leakage, with the energy resolution both with and without the spread of the gain over the CSA levels of a train.

![layout of the core](layout_core.png)

## Crossings

Each block's shortest bench also runs once at six crossings of the specification's ranges that the three corners leave out (X4, doc/crossings.md): ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, ss and ff transistors with the opposite R and C at 27 C and 1.8 V, sf at 0 C and 1.62 V with R and C high, and fs at 70 C and 1.98 V with R and C low. Of 66 cases, 54 meet their row, none misses and none fails to run. Eight are not run by design (the full-scale pulse runs at sf, fs and ff with R and C high, and linearity at fs only), and four are power figures recorded where no row holds.

| figure | worst at a crossing | where | limit |
|---|---|---|---|
| undershoot after 150 fC | 0.51 % | ff, 27 C, R and C high | 0 to 1 % |
| undershoot after 15 fC | 0.51 % | fs, 70 C, 1.98 V | 0 to 1 % |
| CSA back within 1 % after 150 fC | 35.4 us | ff, 27 C, R and C high | at most 40 us |
| INL | 0.59 % | fs, 70 C, 1.98 V | at most 1.5 % |
| hits | 0 errors | every crossing | no error |
| replica residual at SA | -0.30 % | fs, 70 C, 1.98 V | within 0.45 % |
| phase margin, CSA (schematic core), shaper, rbias | 98.6, 65.0, 67.6 deg | ss with R low, fs at 70 C, sf at 0 C | at least 60 deg |
| start-up | 397.1 us | ss, 27 C, R and C low | at most 500 us |
| I_sat of one feedback unit | 10.5 nA | ff, 27 C, R and C high | |
| VG below VDD | 0.178 V | fs, 70 C, 1.98 V | |
| idle SHOUT above VBL | 8.5 mV | ff, 70 C, 1.62 V | |
| power at 1.98 V | 709.8 and 714.6 uW | ss, 0 C and fs, 70 C | 650 uW at 1.8 V and 27 C only |

The power row holds at 1.8 V and 27 C only, and at the top of the supply range the channel draws up to 715 uW.

At fs, 70 C, 1.62 V, which X4 does not run, stage B's input pair leaves saturation, and the peaking time, idle offset and walk fall outside their figures.

## Application notes

### Setting the threshold

VTH must be set as a fixed step above VBL, never as an absolute voltage. The SHOUT baseline follows VREF, which is VDD less VSG of the CSA input device. It therefore moves volt for volt with the supply and also with temperature, so a supply change of a few tens of millivolts would eat a 25 mV threshold. VBL is a buffered copy of VREF, and a step above it holds at every corner without a trim. The benches apply 25 mV above VBL through 1 kOhm, which is nominally 7.5 fC, and every hits row gets exactly the three expected hits from 3, 15, 75 and 150 fC.

The effective threshold differs from the step in two ways. Idle SHOUT sits 6.8 mV above VBL at tt, 6.5 to 8.0 mV at the supply and temperature ends and 8.5 mV at ff, 70 C, 1.62 V (S4, hits bench), so the 25 mV step is only 16 to 18 mV above the real baseline. At fs, 70 C, 1.62 V stage B's input pair leaves saturation, so idle SHOUT sits further above VBL and the pulse peaks late. These figures do not hold there. The discriminator, on the other hand, fires only when a 200 ns pulse peaks about 10 mV above VTH (schematic, doc/blocks/disc.md). The discriminator's input devices kick charge back into VTH when HIT switches, so VTH should come from a low-impedance or well-decoupled source, above all where several channels share it. The source may load VBL with at least 1 MOhm and 2 to 5 pF.

### Timing output

TOUT is meant for a time-to-digital converter that pairs events by time. Its rising edge comes a fixed time after the charge (about 354 ns at tt for 100 fC, S4), and the datasheet's walk, jitter and edge figures are the timing rows of the results table. The edge is only given for a pulse that raises HIT before its zero crossing, so a pulse near the discriminator's firing point may give no TOUT. Such a pulse should never give a late edge, but over mismatch four of 30 samples gave one wrong edge each, most likely late edges at the firing point (doc/notes/zc-firing-point.md), and this is listed in signoff/pending. TOUT falls with HIT, so a converter must take the rising edge only. The comparator is biased only while HIT is high, so the timing path adds 5 uA at idle and about 30 uA while a pulse is over threshold.

### Leakage and count rate

The feedback unit Mf carries the detector leakage and the mean signal current, I_leak + rate x Q. It can carry at most its saturated current I_sat, which is 15.8 nA at tt, 14.0 nA at ss and 20.1 nA at ff (S4, rbias_loop, extracted core) and at least 10.5 nA at the crossings of X4 (ff at 27 C with R and C high). With R and C high at ff it is lower when cold or at 1.98 V, and least at ff, 0 C, 1.98 V. When the mean current reaches I_sat the CSA output no longer returns between pulses and the channel latches.

The claimed top rate is 40 kHz of 100 fC pulses with 5 nA of leakage, which is 4 nA of signal on top of the leakage. It is stated at ff, 27 C, 1.8 V with R and C high, and over mismatch there. There a full-scale pulse clears in 35.4 us nominally and in 31.7 to 39.6 us over 30 mismatch samples (S4, recovery rows of signoff/weakest_crossing.toml). Recovery is about 0.43 us + 194 fC / (I_sat - 5 nA), so the slowest sample discharges with about 4.9 nA net, and over mismatch at that crossing the channel carries up to about 49 kHz of 100 fC or 33 kHz of 150 fC before it latches. 40 kHz of 100 fC therefore holds there with about 0.9 nA to spare. At ff, 0 C, 1.98 V with R and C high the unit is weaker, and there some mismatch samples cannot carry 40 kHz of 100 fC with 5 nA of leakage and latch. R0's spread, which set this case, is 1.5 % sigma at tt (S4, rbias_loop).

The mean current also moves the SHOUT baseline. The leakage bench gives 4.2 mV for 5 nA at tt (S4), so 4 nA of mean signal current moves it by roughly another 3.4 mV. The model's energy resolution against rate is in the Model table and the rate figure. A full-scale pulse also takes 13 to 23 us to clear from the CSA output at the corners (S4, recovery row), so at high rates pulses arrive while the CSA is still high, and the model's CSA top swing bounds how far that can go.

### Power-up

After a 10 us ramp of VDD and IBIAS, with 5 nA of leakage, VG and the SHOUT baseline settle within 1 mV in 290 us at tt, 286 us at ss and 304 us at ff (S4, startup row on the extracted core), and in 221 to 397 us at the crossings (X4). Hits before the channel has settled must be ignored, because the baseline is still moving against the threshold. TOUT is held low by a power-on hold until 797, 783 and 788 us after the ramp at tt, ss and ff, and 619 to 895 us over 30 mismatch samples at tt, well after the channel has settled, so at tt, ss and ff the first TOUT edge can come about 0.8 ms after power-up (S4, timing bench, startup_hold_us; doc/notes/zc-startup.md). The hold releases later at some crossings: at fs, 70 C, 1.98 V a full-scale pulse about 1 ms after the ramp gave HIT but no TOUT.

### Area

The drawn core covers 264.1 x 181.3 um (47900 um2) and carries 9009 fF of extracted wiring, most of it the p-well over deep n-well and the supplies. It has no DRC error in Magic or KLayout and matches its schematic in netgen with 527 devices (signoff/core.toml at commit 9c95e98, and S4). The bias references and gate-line filters of the CSA (cells/csa_bias.spice, about 12800 um2 of MOS capacitance), the bias block with the decoupling of its two references (roughly 6500 um2), rbias's amplifier and resistors, the shaper, the discriminator, the timing path and the VBL follower are not drawn, so the area of the whole channel is not known yet. Their netlists carry estimated wire loads for a floorplan with rbias and csa_bias beside the core, the shaper at the core's Y edge, the discriminator and timing path beyond it and the bias block below: each net gets 0.17 fF/um of metal 2 over the length it will run, 15 to 40 um inside a block and 50 to 450 um between blocks (SHOUT 250 um, VREF 450 um). These loads moved the 150 fC peak 0.9 ns later at tt (doc/notes/shaper-peaking-wire-loads.md), so a drawn channel with longer runs will peak later still.

## Open items

signoff/pending lists what is not met or not built. In brief:

- The timing rows over mismatch, the timing comparator's offset (0.81 mV sigma against 0.7 mV) and its delay window (about 43 ns against 4 to 8 ns) are open.
- The CSA passes the model's top swing in bursts of the 40 kHz train and still passes its full charge, so the top swing is a conservative bound.
- The two stretch rows are missed, Y moves 57 to 65 mV at full scale against the few mV aimed for, and idle SHOUT sits 6.5 to 8.5 mV above VBL.
- The fault that drops one of eight Mpz units stays inside the 150 fC undershoot row; the 15 fC undershoot row and the core bench's residual row catch it (S4).
- The core residual row holds on the extracted core with its load still schematic, and the CSA phase margin runs on the schematic core because its bench opens the loop inside the drawn core.
