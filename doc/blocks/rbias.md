# rbias

The rbias block drives VG, the common gate of every rf_unit, so that one unit has R0 = 6.67 MOhm at zero drain voltage. Four units in parallel (Mr, R0/4) and a poly resistor of R0/4 hang from the same node and carry equal currents of about 8.5 nA. The loop amplifier moves VG until the two drops (about 14 mV) are equal, which makes R0 = 4 x R_poly. Comparing equal currents keeps the result independent of the absolute current and of any mirror ratio. XRP (res_high_po_0p35, l=1597) is trimmed so that R0 is 6.67 MOhm at tt in the rbias_loop bench.

## Operation

The 5 uA that the bias block sinks from IB flows through XMREF, two W=8 L=0.95 pfet_01v8 fingers at the current density of M1, so the IB node itself is a copy of VREF and the top of Mr and of the resistor. The VREF pin is not connected inside, so the comparison currents never load the VREF line.

A long, narrow PMOS copy of XMREF (XMC1, XMC2) feeds 25 nA into a 24-unit NMOS diode. Two matched 8-unit copies (XMNX, XMNY) pull 8.5 nA each through Mr into X and through the resistor into Y. The amplifier is an lvt PMOS pair (X against Y) on an NMOS mirror, followed by an NMOS common-source stage (XMNO) with a PMOS current source (XMPO) as the pull-up on VG. When the units are too resistive, X falls below Y, O1 falls and VG rises. A 2 pF MIM capacitor from VG to O1 is the dominant pole.

XMPO is a pfet_01v8_hvt of W=7, L=1.5 with its gate on IB, so it runs at a fixed VSG equal to VSG(M1) and carries 0.40 uA at tt (0.33 uA at ss, 0.47 uA at ff). VG comes within 0.17 V of VDD at fs, 70 C, 1.98 V with R low, since the rf_unit needs its largest VGS there. The high VT puts the pull-up deeper into moderate inversion, so its saturation voltage is 54 to 69 mV over the corners against 130 to 150 mV for the pfet_01v8 it replaced, and the loop keeps 54 dB of DC gain at fs, 70 C where the old pull-up, just out of saturation, left 43 dB. Its current also sets the pull-down's transconductance and with it the pole on VG, which now carries the gate capacitance of 13 long units (about 7 pF), so the current was kept near the old value (../notes/rbias-output-saturation.md).

The pair, the mirror and the two sinks are large because their offset is compared with a 14 mV drop. In 30 mismatch samples at tt (rbias_loop, schematic) VG spreads from 1.396 to 1.440 V (sigma 14 mV), and R0 of a single unit from 5.85 to 7.14 MOhm (sigma 0.39 MOhm), its own mismatch included.

There is no zero-current state. Every current in the block is a copy of the external 5 uA, and with VG at 0 V the units are off, X is pulled down and the amplifier drives VG up. The supply ramp couples X up towards VDD through the gate-to-well capacitance of the large pair, and the 8.5 nA sink alone would need about 90 us to bring it back below Y. XMSU, a small lvt PMOS from X to VSS with its gate on VG, pulls X down while VG is low and is cut off in operation, where VG sits 0.6 V above X. The pull-up then sets the slew of VG into the units' gate capacitance.

## Ports

| Port | Direction | Current | Voltage |
|------|-----------|---------|---------|
| VG | out | gates only | 1.07 to 1.81 V over the corners |
| VREF | in | not connected | |
| VWELL | in | body of the four units | VREF |
| IB | out | 5 uA sunk by the bias block | VREF |
| VDD, VSS | supply | the 5 uA reference, the 0.4 uA pull-up, the tail and the sink branch | |

## Results

Schematic, rbias_loop bench in the full channel with the loop opened between the amplifier and VG (Middlebrook's double injection, so the loading of VG is kept), `signoff sim` on a scratch configuration with the nine corners and `--samples 0`. Besides the 13 units of the channel, the bench hangs two measuring units on VG.

| Corner | R0 (MOhm) | VG (V) | VDD - VG (V) | Loop gain (dB) | Unity gain (kHz) | Phase margin (deg) |
|--------|-----------|--------|--------------|----------------|------------------|--------------------|
| tt, 27 C, 1.8 V | 6.67 | 1.411 | 0.389 | 65.6 | 99 | 71.3 |
| ss, 0 C, 1.62 V, R high | 7.43 | 1.195 | 0.425 | 67.9 | 96 | 67.5 |
| ff, 70 C, 1.98 V, R low | 5.87 | 1.671 | 0.309 | 61.4 | 99 | 74.7 |
| ss, 0 C, 1.98 V, R high | 7.46 | 1.554 | 0.426 | 68.5 | 96 | 67.3 |
| ff, 70 C, 1.62 V, R low | 5.85 | 1.312 | 0.308 | 60.9 | 98 | 75.0 |
| ss, 27 C, 1.8 V, R low | 5.37 | 1.516 | 0.284 | 59.9 | 102 | 69.5 |
| ff, 27 C, 1.8 V, R high | 8.13 | 1.339 | 0.461 | 69.8 | 95 | 74.0 |
| sf, 0 C, 1.62 V, R high | 7.70 | 1.075 | 0.545 | 69.2 | 104 | 71.3 |
| fs, 70 C, 1.98 V, R low | 5.66 | 1.809 | 0.171 | 54.3 | 93 | 75.0 |

Across 30 mismatch samples at tt the phase margin stays between 67.3 and 78.8 degrees (row bias_loop_phase_margin_mismatch).

R0 follows the poly sheet resistance (R high at ss, R low at ff). The pole-zero cancellation does not depend on R0, only the 2 us decay of the CSA output and the saturated current of the units do.

From a 10 us supply ramp in the full channel with 5 nA of leakage (startup bench, schematic), VG and the SHOUT baseline have settled within 1 mV 198 us after the end of the ramp at tt, 216 us at ss, 179 us at ff, 221 us at sf, 0 C, 1.62 V and 175 us at fs, 70 C, 1.98 V. VG itself settles in 96 to 128 us of these, and the SHOUT baseline takes the rest.
