# rbias

The rbias block drives VG, the common gate of every rf_unit, so that one unit has R0 = 6.67 MOhm at zero drain voltage. Its units are the core's: eight rf_units in the ring of the core's array (doc/blocks/core.md), wired as two strings of four in parallel (2 R0) from node T to node X. A poly resistor of 2 R0 hangs from the same node T to Y. Two matched sinks pull equal currents of about 6.7 nA out of X and Y, and the loop amplifier moves VG until X equals Y, which makes R0 = R_poly / 2. XRP (res_high_po_0p35, l=13292) is trimmed so that R0 is 6.67 MOhm at tt in the rbias_loop bench.

## Operation

The comparison drop is about 76 mV at tt, 19 mV a unit, so that the amplifier's offset of about 0.5 mV is near 0.7% of R0. A unit's conductance moves by about 0.7% per mV of its source against VWELL, so the strings are centred on VREF, where Mf works, and not hung from it. T sits half a drop above VREF: XRL (R0/4 of the same poly as XRP) runs from T to the VREF line and carries the current that XMS1 and XMS2 feed into T less the two sink currents. XMS1/XMS2 form one reference cell and XMC1/XMC2 an identical cell into the sink diode XMN1, which is six times a sink, so XRL carries four sink currents and its drop is a string's half drop at every corner. The VREF line takes those 27 nA.

The amplifier is an lvt PMOS pair (X against Y) on an NMOS mirror, followed by an NMOS common-source stage (XMNO) with a PMOS current source (XMPO) as the pull-up on VG. When the units are too resistive, X falls below Y, O1 falls and VG rises. A 10 pF MIM capacitor from VG to O1 sets the crossover near 8 kHz, below the pole of X on the 13 MOhm strings. XMPO is a pfet_01v8_hvt of W=7, L=1.5 with its gate on IB (0.40 uA at tt), chosen for its low saturation voltage because VG comes within 0.18 V of VDD at fs, 70 C, 1.98 V (../notes/rbias-output-saturation.md).

While VG moves, the 4.2 pF of gate of the eight units feeds charge into the strings and lifts X, which the loop reads as a resistance error and settles out slowly (a doublet near 2 kHz). XCY (0.5 pF from VG to Y) feeds Y a part of that charge. Full cancellation removes the zero that holds the phase margin, so it is a compromise between the two rows (../notes/rbias-startup-gate-charge.md).

Every current in the block is a copy of the external 5 uA, and with VG at 0 V the units are off, X is pulled down and the amplifier drives VG up. The supply ramp couples X up towards VDD through the pair's gate-to-well capacitance. XMSU, an lvt PMOS from X to VSS with its gate on VG, pulls X down while VG is low and is cut off in operation, where VG sits 0.6 V above X. A pull-up on the sink diode would speed the start-up but makes a second stable state with VG at 0 V (the p-well diode of the units holds X up while the resistor cannot feed a large Y sink), so there is none.

## Ports

| Port | Direction | Current | Voltage |
|------|-----------|---------|---------|
| VG | out | gates only | 1.08 to 1.80 V over the corners and crossings |
| T | out | 40 nA into the strings, XRP and XRL | about VREF + 35 mV at tt |
| X | in | the 6.7 nA string current, sunk | about VREF - 41 mV at tt |
| VREF | in | 27 nA from XRL | |
| IB | out | 5 uA sunk by the bias block | |
| VDD, VSS | supply | the 5 uA reference, the pull-up, the tail and the reference cells | |

## Results

Extracted core with the other blocks schematic, rbias_loop bench in the full channel with the loop opened between the amplifier and VG (Middlebrook's double injection). `signoff sim signoff/channel.toml rbias_loop --corner tt --samples 30 -j 3` and `signoff sim crossings/crossings.toml rbias_loop --corner NAME --samples 0`. The bench prints R0's error in parts, each in % of R0: offset_pct (the pair's offset over the strings' drop), sink_pct (the sinks' ratio), centre_mv (the strings' centre against VREF) and string_pct (the strings' own unit resistance against the unit measured at VREF).

| Corner | R0 (MOhm) | VDD - VG (V) | I_sat (nA) | drop (mV) | Phase margin (deg) |
|--------|-----------|--------------|------------|-----------|--------------------|
| tt, 27 C, 1.8 V | 6.69 | 0.388 | 15.7 | 76 | 70.4 |
| ss, 0 C, 1.62 V, R high | 7.19 | 0.418 | 13.5 | 81 | 66.3 |
| ff, 70 C, 1.98 V, R low | 6.06 | 0.317 | 20.1 | 70 | 75.8 |
| ff, 27 C, 1.8 V, R high | 7.97 | 0.457 | 10.6 | 86 | 63.4 |
| sf, 0 C, 1.62 V, R high | 7.46 | 0.539 | 11.5 | 90 | 62.2 |
| fs, 70 C, 1.98 V, R low | 5.82 | 0.180 | 24.3 | 65 | 79.8 |

Over 30 mismatch samples at tt R0 spreads from 6.53 to 6.82 MOhm (sigma 0.080, 1.2%), against 5.86 to 7.53 MOhm (sigma 0.37, 5.6%) with the former four parallel units hung from a VREF copy. The parts have sigma 0.77% (offset), 0.66% (sinks), 0.44 mV (centre) and 0.39% (string), and the phase margin stays between 68.1 and 72.5 degrees.

From a 10 us supply ramp in the full channel (startup bench, extracted core, `signoff sim signoff/channel.toml startup --corner tt,ss,ff --samples 0`) VG and the SHOUT baseline settle within 1 mV in 390 us at tt, 246 us at ss and 401 us at ff, and at the crossings in 230 us (ff, 27 C, R high), 271 us (sf, 0 C) and 520 us (fs, 70 C, 1.98 V, R low, `signoff sim crossings/crossings.toml startup --corner NAME --samples 0`), against 198 us at tt for the former rbias. The slow part is the gate-charge tail above.
