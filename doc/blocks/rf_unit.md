# rf_unit

The rf_unit is the resistor of the CSA feedback and of the pole-zero network. It is ten nfet_01v8_lvt devices of W=0.42, L=15 in series (150 um of channel), with one gate G and the body on the isolated p-well W. The rbias loop sets VG so that one unit measures R0 = 6.67 MOhm at zero drain voltage, which gives R0 Cf = 2 us with the 0.3 pF feedback capacitor. Every unit in the channel (Mf, the eight Mpz and rbias's eight) is a separate instance of this cell on the same VG and VWELL, and the core draws all of them with eight dummies as one 5 x 5 array in one deep-n-well p-well (doc/blocks/core.md), so the cell is a plain stack of identical devices.

## Ports

| Port | Function |
|------|----------|
| A, B | channel ends (symmetric) |
| G | gate, from rbias (VG) |
| W | body, the isolated p-well on VWELL |

## Sizing

Mf carries the leakage and the mean signal current, and after a full-scale pulse the CSA output comes down with the unit's saturated current less the leakage. At a fixed R0 the saturated current times R0 is about Vov/2n, so the only way to more current is more overdrive, which a longer (or narrower) channel needs for the same R0. W stays at the 0.42 um minimum because only L/W sets the overdrive and the narrowest device reaches it with the least gate area.

The overdrive is paid for on the gate line. VREF is VDD - VSG(M1), so VDD - VG = VSG(M1) - VGS(unit), and it is smallest at fs, 70 C, 1.98 V with R low: the slow NMOS and the hot mobility need the most VGS, the low poly resistance asks for a lower R0 and so a larger Vov, and the fast PMOS gives the least VSG(M1). The unit was sized there for at least 0.15 V, and the weakest saturated current is then at ff or sf with R high, cold or at 27 C. The low-VT device gains about 0.1 V of overdrive at the same VG. The length trade, from rbias_loop runs of the schematic at two corners (scratch configuration with the crossings, first-cut pull-up in rbias):

| stack of nfet_01v8_lvt, W=0.42 | VDD - VG at fs, 70 C, R low (V) | I_sat at sf, 0 C, R high (nA) | I_sat at tt (nA) |
|---|---|---|---|
| 16 x L=7.5 (120 um) | 0.231 | 9.3 | 13.3 |
| 20 x L=7.5 (150 um) | 0.166 | 10.9 | 15.7 |
| 10 x L=15 (150 um) | 0.171 | 10.9 | 15.8 |
| 22 x L=7.5 (165 um) | 0.135 | 11.6 | 16.9 |
| 24 x L=7.5 (180 um) | 0.103 | 12.4 | 18.1 |

150 um is the longest channel that keeps 0.15 V. Ten devices of 15 um and twenty of 7.5 um give the same figures within 1%, and we took ten for half the internal junctions. L=15 falls in the lvt bin for L of 8 to 20 um and W of 0.42 to 1 um, which runs cleanly at all nine corners below, unlike the nfet_01v8 bin of the same range (../notes/rf_unit-ss-model-bin.md).

## Results

Schematic, rbias_loop and pulse benches (`signoff sim` on a scratch configuration with the nine corners, `--samples 0`). VG comes from rbias in the full channel, R0 is taken on a separate unit with its source on VREF, and I_sat on another unit with its drain 0.5 V above its source on VREF. tau_f is R0 times the simulated Cf unit. Recovery is the time until the CSA output is back within 1% of its step after 150 fC with 5 nA of leakage (limit 40 us).

| Corner | VG (V) | VDD - VG (V) | R0 (MOhm) | tau_f (us) | I_sat at 0.5 V (nA) | Recovery (us) |
|--------|--------|--------------|-----------|------------|---------------------|---------------|
| tt, 27 C, 1.8 V | 1.411 | 0.389 | 6.67 | 2.00 | 15.7 | 18.5 |
| ss, 0 C, 1.62 V, R high | 1.195 | 0.425 | 7.43 | 2.52 | 12.8 | 26.1 |
| ff, 70 C, 1.98 V, R low | 1.671 | 0.309 | 5.87 | 1.54 | 21.3 | 12.0 |
| ss, 0 C, 1.98 V, R high | 1.554 | 0.426 | 7.46 | 2.54 | 12.7 | 26.5 |
| ff, 70 C, 1.62 V, R low | 1.312 | 0.308 | 5.85 | 1.54 | 21.5 | 11.8 |
| ss, 27 C, 1.8 V, R low | 1.516 | 0.284 | 5.37 | 1.41 | 26.3 | 9.5 |
| ff, 27 C, 1.8 V, R high | 1.339 | 0.461 | 8.13 | 2.76 | 10.2 | 37.3 |
| sf, 0 C, 1.62 V, R high | 1.075 | 0.545 | 7.70 | 2.62 | 10.9 | 33.3 |
| fs, 70 C, 1.98 V, R low | 1.809 | 0.171 | 5.66 | 1.49 | 25.7 | 9.8 |

The table above is of the former rbias (four parallel units hung from a VREF copy). R0 follows the poly resistor of rbias, so it spreads from 5.4 to 8.1 MOhm over the res corners, and the saturated current goes as 1/R0 squared: the weakest cases are R high with the fast NMOS.

With rbias's present strings (doc/blocks/rbias.md), on the extracted core, the figures at the two ends are:

| Corner | VDD - VG (V) | R0 (MOhm) | I_sat at 0.5 V (nA) | Recovery (us) |
|--------|--------------|-----------|---------------------|---------------|
| tt, 27 C, 1.8 V | 0.388 | 6.69 | 15.7 | 18.9 |
| ff, 27 C, 1.8 V, R high | 0.457 | 7.97 | 10.6 | 35.6 |
| fs, 70 C, 1.98 V, R low | 0.180 | 5.82 | 24.3 | |

(`signoff sim signoff/channel.toml rbias_loop --corner tt` and `signoff sim crossings/crossings.toml rbias_loop --corner NAME --samples 0`, recovery from the pulse bench.) Across 30 mismatch samples at tt R0 spreads from 6.53 to 6.82 MOhm (sigma 1.2%) and I_sat from 15.3 to 16.4 nA (sigma 0.31), against 5.86 to 7.53 MOhm and 12.8 to 19.6 nA with the former rbias.

At ff, 27 C, 1.8 V with R and C high, 30 mismatch samples of the full-scale pulse recover in 30.3 to 42.5 us (sigma 2.8), 2 of them beyond 40 us (`signoff sim signoff/weakest_crossing.toml pulse --corner ff_rc_high --samples 30 -j 3`), against 28.3 to 56.6 us and 12 of 30 with the former rbias. The worst sample's recovery corresponds to a net discharge of 4.6 nA, so at that crossing the CSA holds a mean signal current up to about 4.6 nA over mismatch: 30 kHz of 150 fC pulses or 46 kHz of 100 fC pulses. The attempts to raise I_sat there to 11.3 nA are in ../notes/rf_unit-weakest-crossing-recovery.md. On the final circuit, with the 7 x 7 array and the timing path (`signoff run signoff/weakest_crossing.toml` on fd18fba, extracted core), they recover in 30.7 to 39.7 us, all within the row.

In 30 mismatch samples of the pulse bench at tt (`signoff sim signoff/channel.toml pulse --corner tt`) the recovery spreads from 13.9 to 22.2 us and the undershoot from 0.22 to 0.30%.

## Side effects

The unit has 63 um2 of gate, 3.3 times the first cut's. The 13 units put about 7 pF on VG, which rbias must drive (../notes/rbias-output-saturation.md), and the channel capacitance of the eight Mpz sits on Y. The shaped peak at 150 fC fell from 494 to 481 mV at tt and the 15 fC undershoot rose from 0.05% to 0.23% (pulse and pulse_small benches, schematic). The feedback units' share of ENC is 164 e at tt and 183 e at ff, against 118 and 132 e for the first cut, and the total stays at 983 e at tt and 1166 e at ff (noise bench, schematic).

The pole-zero cancellation does not depend on R0, because Mf and the eight Mpz are the same unit on the same gate and see the same drain voltage.
