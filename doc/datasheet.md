# cairn-shaper datasheet

cairn-shaper is a readout channel for one avalanche photodiode of a PET detector module, designed at transistor level on SKY130. A folded-cascode charge-sensitive amplifier (CSA) integrates the detector charge on a 0.3 pF feedback capacitor, which an NMOS feedback unit discharges with a 2 us time constant. A pole-zero network of eight copies of that unit and eight capacitor units, on the same gate and well, turns the CSA step back into a current of eight times the detector current, so the 2 us tail is cancelled at every corner and amplitude. A two-stage CR-RC2 shaper makes a 200 ns semi-Gaussian pulse of about 3.2 mV/fC on SHOUT, and a continuous-time discriminator with hysteresis raises HIT while SHOUT is above a threshold set on the VTH pin. The channel runs from one supply of 1.62 to 1.98 V and one 10 uA reference current, at 0 to 70 C, and has no trim.

```
            Cf (1 unit)
          +----||-----+
          |  Mf (1)   |           Cpz (8 units)
 IN ------+---/\/\----+--[ csa ]--+----||----+
 14 pF detector           CSAOUT  |  Mpz (8)  |-- Y --[ stage A ]-- SA --[ stage B ]-- SHOUT --[ disc ]-- HIT
 + leakage                        +---/\/\----+   (virtual ground)                                 |
                                                                                       VTH --------+
 VG     <-- [ rbias: 4 units against a poly resistor, loop amplifier ]
 VREF, VWELL, 5 uA references <-- [ bias: cascoded mirrors, replicas of the CSA input device ] <-- IBIAS
 VBL    <-- [ follower of VREF ]
```

The netlists are in cells/ (top level cells/channel.spice), and each block is described in doc/blocks/. The CSA's signal devices, Cf, Mf and the pole-zero network form the core, which is drawn by layout/core.py. Every other block is still a schematic netlist.

## Runs

Every figure in this datasheet names the run that made it and whether it comes from the extracted core, the schematic or the model.

| run | what was run | what was simulated |
|---|---|---|
| S1 | `signoff run signoff/channel.toml` and `signoff run signoff/core.toml` in one `bash .ci/run` on a clean clone of commit 28c81ab, with an empty HOME | the Magic extraction of the core (C only) with the other blocks as schematic netlists, except the CSA phase margin |
| X1 | `make crossings`, whose table doc/crossings.md was committed in 351287c | the extracted core with the other blocks as schematic netlists, except the csa_loop bench, which runs the schematic core with its extracted wiring lumped as in S1 |
| P1 | `signoff sim signoff/channel.toml pulse --corner tt --samples 0` at commit 9751672 | the extracted core with the other blocks as schematic netlists |
| H1 | `signoff sim signoff/channel.toml hits --corner tt --samples 0` at commit 9751672, which also runs the supply and temperature ends at tt | the extracted core with the other blocks as schematic netlists |
| M1 | the model bench and the rate bench of signoff/channel.toml in the `signoff run signoff/channel.toml` of one `bash .ci/run` on a clean clone of commit 35a6180, with an empty HOME | the model built from block runs on the extracted core with the other blocks as schematic netlists, against the channel's own pulses on the same netlist |

The cells, benches and layout script are the same at 351287c, 28c81ab, 9751672 and 35a6180, so the transistor runs describe one circuit. The sign-off of M1 also repeated every row of the results table below, with the same values. P1 printed the same pulse figures as S1 at tt (496 mV peak, 205.3 ns peaking, 0.40 % undershoot, 19.0 us recovery).

## Pins

| pin | direction | needs | drives or provides | in the benches |
|---|---|---|---|---|
| IN | in | a detector to VSS that draws its signal and leakage current out of the pin (electrons arrive at IN), 14 pF, leakage up to 5 nA, DC coupled | sits at VREF, the supply less VSG of the CSA input device (0.730 V at tt, P1) | 14 pF to ground, a 2 ns charge pulse and a DC leakage, both drawn out of IN |
| SHOUT | out | at most 1 pF of load besides the discriminator | positive-going pulse from a baseline 6.9 mV above VBL at tt (H1) | 1 pF to ground |
| HIT | out | one standard-cell input | CMOS level, high while SHOUT is above VTH | one sky130_fd_sc_hd__inv_1 |
| VTH | in | a fixed step above VBL, from a low-impedance or decoupled source | the gate of the discriminator's input device | VBL plus 25 mV through 1 kOhm |
| VBL | out | a load of at least 1 MOhm to either rail and at most 5 pF | a buffered copy of VREF, the level that the SHOUT baseline follows | 2 pF of wiring and the VTH source |
| IBIAS | in | 10 uA into the pin | the reference of every bias current in the channel | 10 uA from VDD with 10 MOhm in parallel |
| VDD | supply | 1.62 to 1.98 V | | a source, held or ramped over 10 us in the start-up bench |
| VSS | supply | ground | | node 0 |

HIT is driven by an inverter inside the discriminator and has been simulated with one sky130_fd_sc_hd__inv_1 as its load. The VBL follower runs on 5 uA of output current and has been checked only with the loads in the table, where its loop keeps at least 63.5 degrees of phase margin (schematic, doc/blocks/ota.md), so VBL must not be used to supply other circuits.

## Operating conditions

| condition | value | in the benches |
|---|---|---|
| supply VDD | 1.62 to 1.98 V | 1.8 V at tt, 1.62 V at ss, 1.98 V at ff, and both ends at tt in the hits bench |
| temperature | 0 to 70 C | 27 C at tt, 0 C at ss, 70 C at ff, and both ends at tt in the hits bench |
| reference current IBIAS | 10 uA | 10 uA, 10 MOhm source resistance |
| detector capacitance | 14 pF | 14 pF |
| detector leakage | 0 to 5 nA | 5 nA, none in the small-pulse and gain benches, and a step from none to 5 nA in the leakage bench |
| input charge | 150 fC full scale, linear from 15 fC | 3 to 150 fC in 2 ns |
| SHOUT load | at most 1 pF | 1 pF |
| VBL load | at least 1 MOhm, at most 5 pF | 2 pF |

The corners are tt (27 C, 1.8 V), ss (0 C, 1.62 V, high R and C) and ff (70 C, 1.98 V, low R and C). Mismatch rows use 30 fixed-seed samples.

## Results

All rows are the specification's rows as held by signoff/channel.toml and signoff/core.toml, and all values come from S1. A blank cell is a corner at which the row is not held. The mismatch rows give the range over the 30 samples.

| row | limit | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|
| undershoot after 150 fC | 0 to 1 % | 0.40 % | 0.45 % | 0.21 % | extracted core | S1 |
| undershoot after 150 fC, 30 mismatch samples | 0 to 1 % | 0.34 to 0.46 % | | | extracted core | S1 |
| baseline 2 us after the peak | within 0.5 % | 0.015 % | 0.012 % | 0.018 % | extracted core | S1 |
| ENC at 14 pF | at most 1200 e | 983 e | 868 e | 1164 e | extracted core | S1 |
| INL, 15 to 150 fC | at most 1.5 % | 0.40 % | 0.14 % | 0.63 % | extracted core | S1 |
| gain sigma/mean, 30 mismatch samples | at most 1 % | 0.77 % | | | extracted core | S1 |
| baseline shift with 5 nA | within 20 mV | 4.2 mV | 4.7 mV | 3.7 mV | extracted core | S1 |
| power | at most 650 uW | 637 uW | | | extracted core | S1 |
| peaking time | 190 to 210 ns | 205.3 ns | | | extracted core | S1 |
| hits at 3, 15, 75 and 150 fC | no error | 0 | 0 | 0 | extracted core | S1 |
| hits, 30 mismatch samples | no error | 0 | | | extracted core | S1 |
| hits at 1.62 and 1.98 V, 0 and 70 C | no error | 0 | | | extracted core | S1 |
| hits at ff, 70 C, 1.62 V, and over 30 samples there | no error | | | 0, 0 | extracted core | S1 |
| undershoot after 15 fC, no leakage | 0 to 1 % | 0.29 % | 0.20 % | 0.36 % | extracted core | S1 |
| undershoot after 15 fC, 30 mismatch samples | 0 to 1 % | 0.27 to 0.33 % | | | extracted core | S1 |
| CSA back within 1 % after 150 fC with 5 nA | at most 40 us | 19.0 us | 26.6 us | 12.3 us | extracted core | S1 |
| replica residual at SA (core bench) | within 0.45 % | -0.20 % | -0.25 % | 0.33 % | extracted core, load schematic | S1 |
| CSA phase margin | at least 60 deg | 99 deg | 100 deg | 99 deg | schematic core, extracted wiring lumped | S1 |
| shaper phase margin, worst loop | at least 60 deg | 69 deg | 72 deg | 65 deg | extracted core | S1 |
| rbias loop phase margin | at least 60 deg | 71 deg | 67 deg | 75 deg | extracted core | S1 |
| rbias loop phase margin, 30 mismatch samples | at least 60 deg | 66 to 78 deg | | | extracted core | S1 |
| start-up after a 10 us ramp | at most 500 us | 198 us | 215 us | 179 us | extracted core | S1 |
| model peak against the transistors, 150 fC | at most 2 % | 0.64 % | 0.48 % | 1.27 % | model against extracted core | M1 |
| model peak against the transistors, 15 fC, no leakage | at most 2 % | 0.67 % | 1.09 % | 0.41 % | model against extracted core | M1 |
| largest pulse peak difference in a 1 ms train of 100 fC at 40 kHz | at most 3.5 % of a single peak | 3.06 % | | | model against extracted core | M1 |
| ENC, stretch | at most 800 e | 983 e | 868 e | 1164 e | extracted core | S1 |
| undershoot after 150 fC, stretch | at most 0.3 % | 0.40 % | 0.45 % | 0.21 % | extracted core | S1 |

The two stretch rows are missed and gate nothing. The peaking time is held at tt only. The same bench gives 212 ns at ss and 205 ns at ff. The replica residual row is the project's own, with its limit derived in signoff/channel.toml from the 1 % undershoot row, and so is the 15 fC model row.

Further figures of S1, all on the extracted core:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| peak at 150 fC | 496 mV | 514 mV | 456 mV | pulse |
| gain at 75 fC, no leakage | 3.23 mV/fC | | | gain |
| CSA step at 15 fC | 2.79 mV/fC | 2.53 mV/fC | 3.04 mV/fC | core |
| R0 of one feedback unit | 6.67 MOhm | | | rbias_loop |
| feedback time constant tau_f | 2.00 us | | | rbias_loop |
| saturated current of one feedback unit, I_sat | 15.7 nA | 12.8 nA | 21.3 nA | rbias_loop |
| VG below VDD | 0.39 V | 0.42 V | 0.31 V | rbias_loop |
| Y swing at 150 fC | 53 mV | | | pulse |

Across the 30 mismatch samples of rbias_loop at tt, R0 spans 5.86 to 7.53 MOhm, tau_f 1.76 to 2.26 us and I_sat 12.8 to 19.6 nA (sigma 1.5 nA), read from the samples' post.log files of S1.

### Model

The model (cairn_shaper/model.py, doc/blocks/model.md) takes its parameters from block runs at each corner and gives the figures that a transistor run can't hold within CI. The values below are printed by the model bench of M1, or computed by the model from M1's parameter files.

| figure | condition | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|
| shaped peak | 150 fC | 493 mV | 516 mV | 451 mV | model | M1 |
| DC transimpedance, mean input current to SHOUT | | 0.84 mV/nA | 0.94 mV/nA | 0.74 mV/nA | model | M1 |
| latch rate | 100 fC pulses, 5 nA leakage | 107 kHz | 78 kHz | 163 kHz | model | M1 |
| baseline shift | 40 kHz of 100 fC pulses | 3.4 mV | 3.8 mV | 3.0 mV | model | M1 |
| energy resolution at 511 keV, FWHM | 1 kHz of 100 fC pulses | 9.72 % | 9.71 % | 9.72 % | model | M1 |
| energy resolution at 511 keV, FWHM | 40 kHz of 100 fC pulses | 9.72 % | 9.72 % | 9.72 % | model | M1 |
| ENC | 14 pF | 973 e | 860 e | 1150 e | model | M1 |
| CSA top swing above idle | | 658 mV | 778 mV | 394 mV | model | M1 |

The energy resolution is almost all APD statistics (9.71 % FWHM from 2000 primary pairs and an excess noise factor of 3.4, see doc/blocks/model.md for the sources). Noise adds 0.25 % and the spread of earlier pulses' tails 0.2 % at 40 kHz, in quadrature. The top swing is where a 30 fC step has fallen to 90 % of its idle size. It is a conservative bound, since the rate bench's train takes the CSA 762 mV above idle at tt with the full SHOUT rise (doc/notes/rate-unit-state-gain.md). `make records` writes the fine linearity, ENC against detector capacitance and rate tables of the model to doc/model_records.md.

## Figures

`make figures` draws the pulse figure from the pulse runs of a sign-off folder (build/signoff/channel by default) and the two model figures from a model parameter file (MODEL_PARAMETERS, by default the tt file of the same folder). Each title names what was simulated and the run. The pulse figure needs all three corners and fails if one is missing. The figures below were drawn from M1 (`make figures FIGURES_RUN=... RUN_NAME="CI sign-off of 35a6180"`), the ENC and rate figures from its tt parameter file.

![150 fC pulse at tt, ss and ff](pulse.png)

The left panel is SHOUT above its baseline and the right panel the CSA output above its own, after a 150 fC pulse with 5 nA of leakage. The CSA output comes down at a nearly constant slope for most of its return, because Mf is saturated and discharges Cf with about I_sat less the leakage.

![ENC against detector capacitance](enc.png)

![baseline shift and energy resolution against rate](rate.png)

The rate figure runs from 1 kHz up to the latch rate of 100 fC pulses with 5 nA of leakage.

![layout of the core](layout_core.png)

## Crossings

Each block's shortest bench also runs once at six crossings of the specification's ranges that the three corners leave out (X1, doc/crossings.md): ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, ss and ff transistors with the opposite R and C at 27 C and 1.8 V, sf at 0 C and 1.62 V with R and C high, and fs at 70 C and 1.98 V with R and C low. Of 64 cases, 51 meet their row, none misses and none fails to run. Nine are not run by design (the full-scale pulse runs at sf and fs only and linearity at fs only), and four are power figures recorded where no row holds.

| figure | worst at a crossing | where | limit |
|---|---|---|---|
| undershoot after 150 fC | 0.44 % | sf, 0 C, 1.62 V | 0 to 1 % |
| undershoot after 15 fC | 0.35 % | ff, 70 C, 1.62 V | 0 to 1 % |
| CSA back within 1 % after 150 fC | 33.9 us | sf, 0 C, 1.62 V | at most 40 us |
| INL | 0.56 % | fs, 70 C, 1.98 V | at most 1.5 % |
| hits | 0 errors | every crossing | no error |
| replica residual at SA | 0.36 % | ff, 70 C, 1.62 V | within 0.45 % |
| phase margin, CSA (schematic core), shaper, rbias | 98.5, 65.4, 67.1 deg | ss with R low, fs at 70 C, ss at 0 C and 1.98 V | at least 60 deg |
| start-up | 234.6 us | ff, R high | at most 500 us |
| I_sat of one feedback unit | 10.2 nA | ff, R high | |
| idle SHOUT above VBL | 8.7 mV | ff, 70 C, 1.62 V | |
| power at 1.98 V | 699.9 and 704.2 uW | ss, 0 C and fs, 70 C | 650 uW at 1.8 V and 27 C only |

The power row holds at 1.8 V and 27 C only, and at the top of the supply range the channel draws up to 704 uW.

## Application notes

### Setting the threshold

VTH must be set as a fixed step above VBL, never as an absolute voltage. The SHOUT baseline follows VREF, which is VDD less VSG of the CSA input device. It therefore moves volt for volt with the supply and also with temperature, so a supply change of a few tens of millivolts would eat a 25 mV threshold. VBL is a buffered copy of VREF, and a step above it holds at every corner without a trim. The benches apply 25 mV above VBL through 1 kOhm, which is nominally 7.5 fC, and every hits row gets exactly the three expected hits from 3, 15, 75 and 150 fC.

The effective threshold differs from the step in two ways. Idle SHOUT sits 6.9 mV above VBL at tt, 6.6 to 8.2 mV at the supply and temperature ends (H1) and 8.7 mV at ff, 70 C, 1.62 V (X1), so the 25 mV step is only 16 to 18 mV above the real baseline. The discriminator, on the other hand, fires only when a 200 ns pulse peaks about 10 mV above VTH (schematic, doc/blocks/disc.md). The discriminator's input devices kick charge back into VTH when HIT switches, so VTH should come from a low-impedance or well-decoupled source, above all where several channels share it. The source may load VBL with at least 1 MOhm and at most 5 pF.

### Leakage and count rate

The feedback unit Mf carries the detector leakage and the mean signal current, I_leak + rate x Q. It can carry at most its saturated current I_sat, which is 15.7 nA at tt, 12.8 nA at ss and 21.3 nA at ff (S1, rbias_loop, extracted core) and at least 10.2 nA at the crossings (X1, ff with R high). When the mean current reaches I_sat the CSA output no longer returns between pulses and the channel latches.

The claimed top rate is 40 kHz of 100 fC pulses with 5 nA of leakage. That is 4 nA of signal on top of the leakage, 9 nA in all, against 10.2 nA at the weakest crossing. For example, at tt the same leakage leaves room for (15.7 - 5) nA / 100 fC, about 107 kHz, and at ff with R high about 52 kHz. Note that the mismatch of I_sat (sigma 1.5 nA at tt, S1) is larger than the 1.2 nA left at the weakest crossing, and mismatch has not been run at the crossings, so 40 kHz is not covered there for every device.

The mean current also moves the SHOUT baseline. The leakage bench gives 4.2 mV for 5 nA at tt (S1), so 4 nA of mean signal current moves it by roughly another 3.4 mV. The model gives 3.4 mV at 40 kHz at tt (M1), and its energy resolution against rate is in the Model table and the rate figure. A full-scale pulse also takes 12 to 27 us to clear from the CSA output (S1, recovery row), so at high rates pulses arrive while the CSA is still high, and the model's CSA top swing bounds how far that can go.

### Power-up

After a 10 us ramp of VDD and IBIAS, with 5 nA of leakage, VG and the SHOUT baseline settle within 1 mV in 198 us at tt, 215 us at ss and 179 us at ff (S1, startup row on the extracted core), and in 163.5 to 234.6 us at the crossings (X1). The limit is 500 us. Hits before the channel has settled must be ignored, because the baseline is still moving against the threshold.

### Area

The drawn core covers 203.3 x 139.3 um (28332 um2) and carries 2779 fF of extracted wiring. It has no DRC error in Magic or KLayout and matches its schematic in netgen (S1, signoff/core.toml). The bias references and gate-line filters of the CSA (cells/csa_bias.spice, about 12800 um2 of MOS capacitance), the bias block with the decoupling of its two references (roughly 6500 um2), rbias, the shaper, the discriminator and the VBL follower are not drawn, so the area of the whole channel is not known yet.

## Open items

signoff/pending lists what is not met or not built. In brief:

- The level before each pulse of the rate train has no row yet. The model and the transistors differ by up to 14.9 mV on a pulse that arrives 384 ns after another (M1).
- The CSA passes the model's top swing in bursts of the 40 kHz train (762 mV above idle at tt) and still passes its full charge, so the top swing is a conservative bound.
- The two stretch rows are missed (1164 e at ff against 800 e, 0.45 % at ss against 0.3 %).
- Y moves 46 to 55 mV at full scale against the few mV aimed for, and idle SHOUT sits 6.6 to 8.7 mV above VBL.
- The fault that drops one of eight Mpz units stays inside both undershoot rows and is caught only by the core bench's residual row.
- The core residual row holds on the extracted core with its load still schematic, and the CSA phase margin runs on the schematic core because its bench opens the loop inside the drawn core.
