# rbias

The rbias block drives VG, the common gate of every rf_unit, so that one unit has R0 = 6.67 MOhm at zero drain voltage. Its units are the core's: eight rf_units in the ring of the core's array (doc/blocks/core.md), wired as two strings of four in parallel (2 R0) from node T to node X. A poly resistor of 2 R0 hangs from the same node T to Y. Two matched sinks pull equal currents of about 13.4 nA out of X and Y, and the loop amplifier moves VG until X equals Y, which makes R0 = R_poly / 2. XRP (res_high_po_0p35, l=13086) is trimmed so that R0 at ff, 27 C, 1.8 V with R and C high, where the recovery rows are closest to their limit, is 8.0 MOhm, which gives 6.65 MOhm at tt in the rbias_loop bench.

## Operation

The comparison drop is about 140 mV at tt, 35 mV a unit, so that the amplifier's offset of about 0.8 mV is near 0.6% of R0. A unit's conductance moves by about 0.7% per mV of its source against VWELL, so the strings are centred on VREF, where Mf works, and not hung from it. T sits half a drop above VREF: XRL (R0/4 of the same poly as XRP) runs from T to the VREF line and carries the current that XMS1 and XMS2 feed into T less the two sink currents. XMS1/XMS2 form one reference cell and XMC1/XMC2 an identical cell into the sink diode XMN1, which is six times a sink, so XRL carries four sink currents and its drop is a string's half drop at every corner. The VREF line takes those 54 nA.

The amplifier is an lvt PMOS pair (X against Y) on an NMOS mirror, followed by an NMOS common-source stage (XMNO) with a PMOS current source (XMPO) as the pull-up on VG. When the units are too resistive, X falls below Y, O1 falls and VG rises. A 10 pF MIM capacitor from VG to O1 sets the crossover near 14 kHz, below the pole of X on the 13 MOhm strings. XMPO is a pfet_01v8_hvt of W=7, L=1.5 with its gate on IB (0.40 uA at tt), chosen for its low saturation voltage because VG comes within 0.18 V of VDD at fs, 70 C, 1.98 V (../notes/rbias-output-saturation.md).

While VG moves, the 4.2 pF of gate of the eight units feeds charge into the strings and lifts X, which the loop reads as a resistance error and settles out slowly (a doublet near 2 kHz). The string current is twice what the offset alone needs, so the strings take that charge away faster and the sink diode charges sooner. A capacitor from VG to Y that feeds Y a part of the charge cost more phase margin than it saved at this current, so there is none (../notes/rbias-startup-gate-charge.md).

Every current in the block is a copy of the external 5 uA, and with VG at 0 V the units are off, X is pulled down and the amplifier drives VG up. The supply ramp couples X up towards VDD through the pair's gate-to-well capacitance. XMSU, an lvt PMOS from X to VSS with its gate on VG, pulls X down while VG is low and is cut off in operation, where VG sits 0.6 V above X. A pull-up on the sink diode would speed the start-up but makes a second stable state with VG at 0 V (the p-well diode of the units holds X up while the resistor cannot feed a large Y sink), so there is none.

## Ports

| Port | Direction | Current | Voltage |
|------|-----------|---------|---------|
| VG | out | gates only | 1.08 to 1.80 V over the corners and crossings |
| T | out | 40 nA into the strings, XRP and XRL | about VREF + 35 mV at tt |
| X | in | the 13.4 nA string current, sunk | about VREF - 70 mV at tt |
| VREF | in | 54 nA from XRL | |
| IB | out | 5 uA sunk by the bias block | |
| VDD, VSS | supply | the 5 uA reference, the pull-up, the tail and the reference cells | |

## Results

Extracted core with the other blocks schematic, rbias_loop bench in the full channel with the loop opened between the amplifier and VG (Middlebrook's double injection). `signoff sim signoff/channel.toml rbias_loop --corner tt --samples 30 -j 3` and `signoff sim crossings/crossings.toml rbias_loop --corner NAME --samples 0`. The bench prints R0's error in parts, each in % of R0: offset_pct (the pair's offset over the strings' drop), sink_pct (the sinks' ratio), centre_mv (the strings' centre against VREF) and string_pct (the strings' own unit resistance against the unit measured at VREF).

| Corner | R0 (MOhm) | I_sat (nA) | Phase margin (deg) | Start-up (us) |
|--------|-----------|------------|--------------------|---------------|
| tt, 27 C, 1.8 V | 6.65 | 15.8 | 71.9 | 290 |
| ss, 0 C, 1.62 V, R and C high | 7.06 | 14.0 | 68.7 | 286 |
| ff, 70 C, 1.98 V, R and C low | 6.07 | 20.1 | 75.4 | 304 |
| ss, 0 C, 1.98 V, R and C high (ss_cold_high) | 7.36 | 13.0 | 67.9 | 259 |
| ff, 70 C, 1.62 V, R and C low (ff_hot_low) | 5.94 | 20.9 | 76.0 | 336 |
| ss, 27 C, 1.8 V, R and C low (ss_rc_low) | 5.42 | 25.9 | 73.8 | 397 |
| ff, 27 C, 1.8 V, R and C high (ff_rc_high) | 8.00 | 10.5 | 69.7 | 231 |
| sf, 0 C, 1.62 V, R and C high (sf_cold) | 7.35 | 11.8 | 67.8 | 221 |
| fs, 70 C, 1.98 V, R and C low (fs_hot) | 5.81 | 24.4 | 77.6 | 393 |

These come from `signoff sim signoff/channel.toml rbias_loop --corner tt,ss,ff --samples 0`, the same command on crossings/crossings.toml at each crossing, and the startup bench likewise, on commit 86f8351. Over 30 mismatch samples at tt R0 spreads from 6.39 to 6.85 MOhm (sigma 0.093, 1.4%), against 5.86 to 7.53 MOhm (sigma 0.37, 5.6%) with the former four parallel units hung from a VREF copy. The parts have sigma 0.56% (offset), 0.81% (sinks), 1.05 mV (centre) and 0.70% (string), and the phase margin stays between 70.4 and 74.0 degrees. The larger drop moves string_pct by up to 2.7% of R0 at the corners, since the units far from VREF see more body effect.

Start-up is the time for VG and the SHOUT baseline to settle within 1 mV after a 10 us supply ramp in the full channel. With half the string current and a 0.5 pF capacitor from VG to Y it took up to 539 us at the crossings. The slow part is the gate-charge tail above.
