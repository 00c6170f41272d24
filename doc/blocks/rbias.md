# rbias

The rbias block drives VG, the common gate of every rf_unit, so that one unit has R0 = 6.67 MOhm at zero drain voltage. Four units in parallel (Mr, R0/4) and a 1.58 MOhm poly resistor hang from the same node and carry equal currents of about 8.5 nA. The loop amplifier moves VG until the two drops (about 13 mV) are equal, which makes R0 = 4 x R_poly. Comparing equal currents keeps the result independent of the absolute current and of any mirror ratio.

## Operation

The 5 uA that the bias block sinks from IB flows through XMREF, two W=20 L=1 pfet_01v8 units at the current density of M1, so the IB node itself is a copy of VREF (within 0.2 mV at every corner) and the top of Mr and of the resistor. The VREF pin is not connected inside, so the comparison currents never load the VREF line.

A long, narrow PMOS copy of XMREF (XMC1, XMC2) feeds 25 nA into a 24-unit NMOS diode. Two matched 8-unit copies (XMNX, XMNY) pull 8.5 nA each through Mr into X and through the resistor into Y. The amplifier is an lvt PMOS pair (X against Y) on an NMOS mirror, followed by an NMOS common-source stage with a PMOS current source (XMPO, 0.2 uA) as the pull-up on VG. When the units are too resistive, X falls below Y, O1 falls and VG rises. A 2 pF MIM capacitor from VG to O1 is the dominant pole.

The pair, the mirror and the two sinks are large because their offset is compared with a 13 mV drop. In 20 mismatch samples at tt the VG spread is 5.5 mV rms (1.383 to 1.405 V), and R0 of a single unit spreads by 6.8 % rms, its own mismatch included.

There is no zero-current state. Every current in the block is a copy of the external 5 uA, and with VG at 0 V the units are off, X is pulled down and the amplifier drives VG up. The supply ramp couples X up towards VDD through the gate-to-well capacitance of the large pair, and the 8.5 nA sink alone would need about 90 us to bring it back below Y. XMSU, a small lvt PMOS from X to VSS with its gate on VG, pulls X down while VG is low and is cut off in operation, where VG sits 0.6 V above X. The 0.2 uA pull-up then sets the slew of VG.

## Ports

| Port | Direction | Current | Voltage |
|------|-----------|---------|---------|
| VG | out | gates only | 1.09 to 1.72 V over the corners |
| VREF | in | not connected | |
| VWELL | in | body of the four units | VREF |
| IB | out | 5 uA sunk by the bias block | VREF (0.51 to 1.08 V) |
| VDD, VSS | supply | 5.43 uA at tt, including the 5 uA reference | |

## Results

Schematic simulation with an ideal 5 uA sink on IB, VREF and VWELL from W=20 L=1 replicas at 2.5 uA, and nine more rf_unit gates on VG. R0 is taken on a separate unit with its source on VREF.

| Corner | R0 (MOhm) | VG (V) | VDD - VG (V) | Loop gain (dB) | Unity gain (kHz) | Phase margin (deg) |
|--------|-----------|--------|--------------|----------------|------------------|--------------------|
| tt, 27 C, 1.8 V | 6.67 | 1.396 | 0.40 | 68 | 16 | 93 |
| ss, 0 C, 1.62 V | 7.53 | 1.190 | 0.43 | 71 | 21 | 90 |
| ff, 70 C, 1.98 V | 5.82 | 1.630 | 0.35 | 65 | 12 | 95 |
| sf, 0 C, 1.62 V | 6.63 | 1.095 | 0.53 | 69 | 19 | 92 |
| fs, 70 C, 1.98 V | 6.72 | 1.721 | 0.26 | 64 | 13 | 93 |

The loop was opened at the amplifier output with a series voltage and a shunt current injection (Middlebrook's double injection, checked against a hand-solved loop), so the loading of VG is kept.

R0 is trimmed to 6.67 MOhm at tt with the length of XRP. Across corners it follows the poly sheet resistance (res high at ss, res low at ff), which gives the +13 % and -13 % above. It hardly moves with temperature (6.75 MOhm at tt, 0 C). The pole-zero cancellation does not depend on R0, only the 2 us decay of the CSA output does.

From a 10 us supply ramp in the full channel (5 nA leakage), VG is within 1 mV of its final value 134 us after the end of the ramp at tt, 140 us at ss and 142 us at ff. With an ideal 5 uA sink on IB the block alone settles 97 to 144 us after the ramp at all five corners. VG rises within about 20 us of the ramp, overshoots by about 0.15 V and settles with the 12 to 21 kHz loop. The block takes 0.43 uA over the 5 uA budget: the tail, the output stage and the sink branch add 0.17, 0.22 and 0.04 uA.
