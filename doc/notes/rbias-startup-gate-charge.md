# rbias: start-up tail from the units' gate charge

With rbias's units moved into the core as two strings of 2 R0, the start-up bench at tt went from 198 to 576 us (schematic core, startup bench). Probing the transient showed X and Y balanced at 150 us while VG was still 100 mV short of its final value, and VG then crept up with a time constant near 100 us. While VG moves, the 4.2 pF of gate of the eight units pushes current into the strings. X is fed by a current sink, so that current lifts X, and the loop reads it as a resistance error. With the former R0/4 hung from a low-impedance node this zero sat 16 times higher and settled within microseconds.

A capacitor from VG to Y of half the units' gate (2.1 pF) cancels the charge but also the zero that holds the loop's phase margin: the margin fell to 2 to 17 degrees. 1 pF kept 52 to 68 degrees at tt, ss and ff with start-up up to 515 us. A 0.5 pF capacitor with the 10 pF Miller capacitor gave 67 to 76 degrees and 247 to 397 us at the three corners (schematic core), but 538.6 us at ss, 27 C, 1.8 V with R and C low and 519.4 us at fs, 70 C, 1.98 V with R low (`signoff sim crossings/crossings.toml startup --corner ss_rc_low,fs_hot --samples 0 -j 2`, extracted core).

A pull-up on the sink diode while VG is low cut the tail but made a second stable state. With VG at 0 V the large sink current cannot flow through the 13 MOhm resistor, so Y collapses, while the p-well diode of the units holds X up. The loop then holds VG at 0 V, and the DC operating point of the rbias_loop bench found that state at fs, 70 C. There is no such pull-up.

## What sets the tail

Once the loop holds X at Y, the strings must carry the sink current less the gate charge current, so VG approaches its final value with a time constant of the strings' gate charge over their transconductance (dI/dVG). At 6.7 nA that is about 72 us at ss, 27 C with R low, and VG still sat 112 mV short 200 us into the run there. Probing the same run showed a slow first phase as well: the sink diode N1 (about 15 pF of gate) is charged by its 40 nA cell and reached its level only 60 us into the run, and until then X, held up by the charge VG pushes into the strings, stood above Y and the loop pulled VG back down to 0.25 V.

In the loop gain the gate charge is a zero, and X's own pole (13 MOhm on X's capacitance, most of it the strings' gate) sits near it. The VG to X transfer rises from 0.28 at DC to 0.58 above a few kHz at tt, and the 0.5 pF capacitor lifted the VG to Y transfer to 0.33, which made the X minus Y transfer nearly flat (AC of the rbias_loop deck at tt with v(rbx)/v(vg) and v(xr)/v(vg) added, extracted core).

## Twice the string current

Doubling both reference cells (XMC1, XMC2, XMS1, XMS2 at W 14) doubles the sink, string and level-shift currents, which doubles the strings' transconductance against the same gate charge and charges N1 twice as fast. It also raises the DC VG to X transfer to 0.45, so with the 0.5 pF capacitor the X minus Y transfer now falls with frequency and the phase margin dropped. Without the capacitor the gate charge gives lead again. The runs below use the decks of `signoff sim signoff/channel.toml rbias_loop --corner tt --samples 0` and `signoff sim crossings/crossings.toml startup --corner ss_rc_low,fs_hot --samples 0` with rbias's subcircuits replaced and XRP still at l = 13292 (extracted core).

| attempt | phase margin at tt | start-up at ss_rc_low, fs_hot |
|---|---|---|
| 0.5 pF VG to Y, 10 pF Miller (before) | 70.1 deg | 538.6, 519.4 us |
| 2x current, 0.5 pF VG to Y | 57.6 deg | 304.7 us, fs_hot not run |
| 2x current, 0.5 pF VG to Y, 15 pF Miller | 62.2 deg | not run |
| the same with the pull-up at W 14 | 65.1 deg | not run |
| 2x current, 0.25 pF VG to Y | 65.1 deg | not run |
| 2x current, 6 pF from X to VSS | -8.3 deg | not run |
| 2x current, 6 pF from X and from Y to VSS | 44.1 deg | not run |
| 2x current, no VG to Y capacitor | 71.4 deg | 390.7, 385.6 us |

A capacitor on X lowers X's pole below the zero and costs margin, because the strings' gate already makes up most of X's capacitance. The design now has twice the current and no VG to Y capacitor. The tail's time constant is about 57 us at ss_rc_low and fs_hot, and VG enters it some 100 mV short, as the slew of VG (0.4 uA of pull-up into 10 pF of Miller capacitor and the units' gates) pushes charge into X faster than the sink removes it.

The larger drop (140 mV at tt) also moves the strings' own error (string_pct) by up to 2.7% of R0 at the corners, since the units far from VREF see more body effect, and a change of XRP moves R0 by 1.4 times as much, since it shifts the strings' centre against VREF. XRP is trimmed to l = 13086 so that R0 at ff, 27 C, 1.8 V with R and C high, where the recovery rows are closest to their limit, stays near its former value (7.97 MOhm before, 8.00 MOhm now).

## Results

Start-up from the 10 us ramp, extracted core, before from the sign-off of 2d9f734 and doc/crossings.md (`signoff sim signoff/channel.toml startup --corner tt,ss,ff --samples 0 -j 2` and `signoff sim crossings/crossings.toml startup --corner NAME --samples 0 -j 2`):

| corner | before | now |
|---|---|---|
| tt | 391 us | 289.8 us |
| ss | 245 us | 285.9 us |
| ff | 400 us | 304.4 us |
| ss_cold_high | 312.5 us | 259.1 us |
| ff_hot_low | 464.7 us | 335.6 us |
| ss_rc_low | 538.6 us | 396.7 us |
| ff_rc_high | 230.1 us | 231.2 us |
| sf_cold | 269.9 us | 221.2 us |
| fs_hot | 519.4 us | 393.3 us |

The rbias_loop bench, extracted core (`signoff sim signoff/channel.toml rbias_loop --corner tt,ss,ff --samples 0 -j 1`, `signoff sim crossings/crossings.toml rbias_loop --corner NAME --samples 0 -j 2`), against the runs of the same commands on the circuit before:

| corner | phase margin before | now | R0 before | now | I_sat before | now |
|---|---|---|---|---|---|---|
| tt | 70.1 deg | 71.9 deg | 6.687 MOhm | 6.648 MOhm | 15.65 nA | 15.81 nA |
| ss | 65.9 deg | 68.7 deg | 7.192 MOhm | 7.064 MOhm | 13.55 nA | 13.99 nA |
| ff | 75.5 deg | 75.4 deg | 6.062 MOhm | 6.069 MOhm | 20.13 nA | 20.08 nA |
| ss_cold_high | 64.6 deg | 67.9 deg | 7.363 MOhm | 7.364 MOhm | 13.00 nA | 13.00 nA |
| ff_hot_low | 76.5 deg | 76.0 deg | 5.986 MOhm | 5.940 MOhm | 20.60 nA | 20.90 nA |
| ss_rc_low | 76.1 deg | 73.8 deg | 5.469 MOhm | 5.417 MOhm | 25.38 nA | 25.85 nA |
| ff_rc_high | 63.0 deg | 69.7 deg | 7.975 MOhm | 7.999 MOhm | 10.57 nA | 10.52 nA |
| sf_cold | 61.8 deg | 67.8 deg | 7.459 MOhm | 7.346 MOhm | 11.49 nA | 11.80 nA |
| fs_hot | 79.6 deg | 77.6 deg | 5.825 MOhm | 5.811 MOhm | 24.27 nA | 24.38 nA |

Every operating point found VG between 1.08 and 1.80 V with R0 within 2% of its former value, so no second state appeared. Over 30 mismatch samples at tt (`signoff sim signoff/channel.toml rbias_loop --corner tt --samples 30 -j 2`) the phase margin spans 70.4 to 74.0 degrees and R0 6.39 to 6.85 MOhm (sigma 0.093 MOhm, 1.4%). The offset part fell to sigma 0.56% with the larger drop, the sinks' part is 0.81%, the centre 1.05 mV and the strings' part 0.70%. The idle power at tt is 646.1 uW (`signoff sim signoff/channel.toml power --corner tt --samples 0`), as before. The pulse, hits and weakest-crossing recovery benches were not rerun. I_sat at ff, 27 C with R and C high is 0.5% lower than before, so the recovery rows there, 39.7 us at worst against 40 us over mismatch, should be run again.
