# cairn-shaper

cairn-shaper is a transistor-level readout channel for one avalanche photodiode of a PET detector module, on SKY130. A folded-cascode charge-sensitive amplifier (CSA) integrates the detector charge on a 0.3 pF MIM capacitor and is discharged by an NMOS feedback resistor. The pole-zero network is made of eight copies of the feedback resistor unit, on the same gate and well, and eight capacitor units 7.7% larger than the feedback capacitor, which make up for the charge that the CSA's finite gain leaves on the detector and balance its short early tail. The current it passes into the shaper is therefore eight times the detector current at every corner and amplitude. A two-stage CR-RC2 shaper turns that current into a 200 ns semi-Gaussian pulse of about 3.3 mV/fC, and a continuous-time discriminator with hysteresis flags pulses above a threshold set on a pin. A zero-crossing comparator, armed by the discriminator, gives each pulse one timing edge on TOUT a fixed time after its peak, for time-of-flight. The channel runs from 1.62 to 1.98 V and one 10 uA reference current, at 0 to 70 C.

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

## Results

Every figure below comes from the `signoff run` of each configuration in signoff/ in one `bash .ci/run` on a clean clone of commit d1a7f30, with an empty HOME (run S4 of the datasheet). The core (the CSA's signal devices, Cf, Mf, the pole-zero network and rbias's eight units, in one 7 x 7 rf_unit array with dummies) is drawn by layout/core.py, and every row simulates its Magic extraction (C only) with the other blocks as schematic netlists, which carry estimated wire loads (0.17 fF/um of metal 2 over each net's run in a floorplan, doc/datasheet.md), except the CSA phase margin (see below). Corners are tt (27 C, 1.8 V), ss (0 C, 1.62 V, high R and C) and ff (70 C, 1.98 V, low R and C). Mismatch rows use 30 fixed-seed samples at tt, the ff, 70 C, 1.62 V rows at ff, and the weakest-crossing rows (signoff/weakest_crossing.toml) at ff, 27 C, 1.8 V with R and C high.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| undershoot after 150 fC | 0 to 1 % | 0.41 % | 0.47 % | 0.23 % | extracted core |
| undershoot, 30 mismatch samples | 0 to 1 % | 0.37 to 0.45 % | | | extracted core |
| baseline 2 us after the peak | within 0.5 % | -0.076 % | -0.069 % | -0.101 % | extracted core |
| ENC at 14 pF | at most 1200 e | 950 e | 838 e | 1153 e | extracted core |
| INL, 15 to 150 fC, no leakage | at most 1.5 % | 0.46 % | 0.28 % | 0.70 % | extracted core |
| gain sigma/mean, 30 samples | at most 1 % | 0.73 % | | | extracted core |
| baseline shift with 5 nA | within 20 mV | 4.2 mV | 4.7 mV | 3.7 mV | extracted core |
| power, timing path at idle | at most 650 uW | 646.1 uW | | | extracted core |
| peaking time | 190 to 210 ns | 202.6 ns | | | extracted core |
| hits (3, 15, 75, 150 fC) | no error | 0 | 0 | 0 | extracted core |
| hits, 30 mismatch samples | no error | 0 | | | extracted core |
| hits at 1.62/1.98 V and 0/70 C | no error | 0 | | | extracted core |
| hits at ff, 70 C, 1.62 V, and over 30 samples there | no error | | | 0, 0 | extracted core |
| undershoot after 15 fC, no leakage | 0 to 1 % | 0.41 % | 0.30 % | 0.50 % | extracted core |
| undershoot after 15 fC, 30 mismatch samples | 0 to 1 % | 0.37 to 0.47 % | | | extracted core |
| CSA back within 1 % after 150 fC, 5 nA | at most 40 us | 18.6 us | 23.0 us | 13.3 us | extracted core |
| CSA back within 1 % after 150 fC at ff, 27 C, 1.8 V, R and C high | at most 40 us | | | 35.4 us | extracted core |
| the same, 30 mismatch samples | at most 40 us | | | 31.7 to 39.6 us | extracted core |
| replica residual at SA (core bench) | within 0.45 % | -0.22 % | -0.23 % | -0.28 % | extracted core, load schematic |
| CSA phase margin | at least 60 deg | 100 deg | 101 deg | 99 deg | schematic core, extracted wiring lumped |
| shaper phase margin (worst loop) | at least 60 deg | 71 deg | 76 deg | 66 deg | extracted core |
| rbias loop phase margin | at least 60 deg | 72 deg | 69 deg | 75 deg | extracted core |
| rbias loop phase margin, 30 mismatch samples | at least 60 deg | 70 to 74 deg | | | extracted core |
| start-up after a 10 us ramp | at most 500 us | 290 us | 286 us | 304 us | extracted core |
| model peak against transistors, 150 fC | at most 2 % | 0.11 % | 1.16 % | 0.87 % | model against extracted core |
| model peak against transistors, 15 fC, no leakage | at most 2 % | 0.68 % | 1.09 % | 0.51 % | model against extracted core |
| pulse peaks of a 40 kHz train of 100 fC, model against transistors | at most 2.73 % | 1.25 % | | | model against extracted core |
| the train's own part of that difference | at most 2.06 % | 0.37 % | | | model against extracted core |
| SHOUT level before each pulse, model against transistors | at most 1.27 % | 0.54 % | | | model against extracted core |
| spread of clean pulses' peaks, model against transistors | at most 0.68 % rms | 0.04 % | | | model against extracted core |
| TOUT walk, 50 to 150 fC | within 8 ns | 3.0 ns | 3.1 ns | 0.9 ns | extracted core |
| TOUT walk, 30 mismatch samples | within 8 ns | -2.4 to 8.6 ns, 1 outside | | | extracted core |
| TOUT jitter at 100 fC | at most 1 ns rms | 0.28 ns | 0.27 ns | 0.31 ns | extracted core |
| wrong TOUT edges (pulses and start-up) | none | 0 | 0 | 0 | extracted core |
| wrong TOUT edges, 30 mismatch samples | none | 0 to 1, in 4 samples | | | extracted core |
| ENC stretch | at most 800 e | 950 e | 838 e | 1153 e | extracted core |
| undershoot stretch | at most 0.3 % | 0.41 % | 0.47 % | 0.23 % | extracted core |

The peaking time is a row at tt only; the same bench gives 209.7 ns at ss and 202.9 ns at ff. The replica residual, the 15 fC model row, the rate, timing and weakest-crossing rows are the project's own, with their limits derived in signoff/channel.toml where they are not the specification's. Two rows miss and are listed in signoff/pending with their causes, walk and wrong TOUT edges over mismatch.

Other figures of the same run: 512 mV peak at 150 fC at tt (3.32 mV/fC from the gain bench), R0 of 6.65 MOhm and tau_f of 2.00 us at tt (rbias_loop), the feedback unit's saturated current of 15.8, 14.0 and 20.1 nA at tt, ss and ff with VG 0.39, 0.41 and 0.32 V below VDD, and Y moving 61 mV at full scale at tt. Across the 30 mismatch samples of rbias_loop at tt, R0 spans 6.38 to 6.85 MOhm (sigma 1.5 %, against 5.6 % with the first rbias), and rbias_loop prints its parts: the amplifier's offset, the sinks' ratio, the strings' centre against VREF and the strings' units against a unit at VREF. The drawn core has no DRC error in Magic or KLayout, matches its schematic in netgen with 527 devices, covers 47900 um2 and carries 9009 fF of extracted wiring.

csa_loop opens the loop between the CSA output and the pole-zero network, which the drawn core joins on metal, so that one row runs on the schematic csa and pznet with the extraction's wiring lumped onto IN, OUT and Y. The crossings of the specification's ranges are in doc/crossings.md (`make crossings`, extracted core). The channel model (cairn_shaper/model.py, doc/blocks/model.md) is built by the model bench from block runs at each corner, and `make records` writes its longer tables to doc/model_records.md. What is not met or not built yet is listed in signoff/pending, which CI prints.

The datasheet, doc/datasheet.md, gives the pins, the operating conditions, these results with the run behind each figure, the timing figures, the crossings in brief and the application notes (threshold, timing output, leakage and count rate, power-up, area). `make figures` redraws its pulse and timing figures from a sign-off folder and its ENC and rate figures from the model's parameters.

## Setting up and running

The project needs the `signoff` command, ngspice, Python 3 and the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool: only a run whose last line is `SIGNOFF PASS` is signed off. On a fresh machine two commands do all the set-up and work:

```
make sim      # main job: installs the Python packages, runs the 150 fC pulse bench at tt and writes build/pulse_tt.png
make check    # the tests: Python tests, then signoff run on every configuration in signoff/
```

`make crossings` runs each block's shortest bench once at the six crossings of the specification's ranges that the three corners leave out, the full-scale pulse at sf, fs and ff with R and C high and the linearity bench at fs, and writes the table doc/crossings.md with every figure and its verdict. The crossings are set in crossings/crossings.toml: ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, ss and ff transistors with the opposite R and C at 27 C and 1.8 V, sf at 0 C and 1.62 V with R and C high, and fs at 70 C and 1.98 V with R and C low. The target runs two simulations at a time (CROSSINGS_JOBS), took 942 s with four on a loaded machine, and is not part of CI, so run it again and commit the table whenever a cell changes. The full-scale pulse at ff, 27 C, 1.8 V with R and C high, where the feedback unit saturates lowest of these crossings, is also held in CI by signoff/weakest_crossing.toml, nominally and over 30 mismatch samples.

`make gds` draws the core with layout/core.py (gdstk) into build/gds/core.gds, and `make check` builds it before the sign-off, which checks it in Magic, KLayout and netgen (signoff/core.toml) and simulates its extraction in every bench that instantiates it. `make picture` redraws doc/layout_core.png from it.

`make gmid` writes the gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss and ff to build/gmid/, which the sizing comments in cells/ quote. CI runs `.ci/run`, which installs what it needs and calls `make check`.

## Ports

| port | direction | description |
|---|---|---|
| IN | in | detector node, 14 pF; the detector draws its signal and leakage current out of IN (APD cathode) |
| SHOUT | out | shaped pulse, positive-going from a baseline near VREF, drives 1 pF |
| HIT | out | CMOS output, high while SHOUT is above VTH |
| TOUT | out | CMOS output, rises at the zero crossing of SHOUT less its R_l C_l copy for a pulse that raised HIT, falls with HIT; drives a standard-cell input |
| VTH | in | discriminator threshold, set as a fixed step above VBL (25 mV is about 7.5 fC at 3.32 mV/fC) |
| VBL | out | baseline reference, a buffered copy of VREF, for a threshold input of at least 1 MOhm and 2 to 5 pF |
| IBIAS | in | 10 uA reference current into the channel |
| VDD, VSS | supply | 1.62 to 1.98 V |

The threshold is given relative to VBL because the SHOUT baseline follows VREF, which is VDD minus VSG of the CSA input device and so moves with supply and temperature. A fixed step above VBL holds at every corner without a trim.

## Blocks

| cell | function | current at tt |
|---|---|---|
| csa | folded cascode, 64 pfet_01v8 input fingers, degenerated NMOS fold sink, cascodes and a 1.4 pF output MIM | 196 uA |
| rf_unit | ten nfet_01v8_lvt W=0.42 L=15 in series, in the isolated p-well on VWELL | |
| pznet | Cf and Mf, with eight Cpz units (7.7% larger than Cf) and eight Mpz units | |
| core | csa and pznet with rbias's units and dummies in one 7 x 7 rf_unit array, drawn by layout/core.py (doc/blocks/core.md) | |
| csa_bias, frontend | the csa's references and gate filters (schematic), and the core with them and the p-well junction | |
| rbias | two strings of four rf_units in the core's array, centred on VREF, against poly, loop amplifier driving VG | 5.4 uA |
| ota | two-stage Miller OTA with pfet_01v8_lvt pair, sized per instance (the VBL follower alone) | 12.5 uA |
| shaper | stage A (transimpedance on Y) and stage B (inverting), with a 1.2 pF output capacitor | 95 uA |
| disc | lvt pair with cross-coupled loads, gain stage and inverter | 14 uA |
| zc | R_l C_l copy of SHOUT, preamplifier, decision stage and arm comparator biased while HIT is high, TOUT latch | 5 uA |
| bias | cascoded mirrors from IBIAS, VREF and VWELL replicas with 23 pF each | 20 uA |
| channel | top level, instances only | |

Each block is described in doc/blocks/. Design failures met on the way are in doc/notes/, and the design review of the architecture is doc/design_review.rst.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| benches/ | ngspice decks, one per bench, and the shared channel fixture |
| cairn_shaper/ | waveform measurements, bench post-processing, gm/ID tables, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, their inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | block descriptions, design notes and the design review |
