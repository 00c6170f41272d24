# rf_unit

The rf_unit is the resistor of the CSA feedback and of the pole-zero network. It is six nfet_01v8 devices of W=0.42, L=7.5 in series (45 um of channel), with one gate G and the body on the isolated p-well W. The rbias loop sets VG so that one unit measures R0 = 6.67 MOhm at zero drain voltage, which gives R0 Cf = 2 us with the 0.3 pF feedback capacitor. Every unit in the channel (Mf, the eight Mpz, the four Mr in rbias) is a separate instance of this cell on the same VG and VWELL.

## Ports

| Port | Function |
|------|----------|
| A, B | channel ends (symmetric) |
| G | gate, from rbias (VG) |
| W | body, the isolated p-well on VWELL |

## Why 45 um

A longer channel needs more overdrive for the same R0 and so gives more saturated current for the recovery after a large pulse, but it pushes VG towards VDD. At fs, 70 C, 1.98 V the unit needs VG = 1.72 V, 0.26 V below VDD, which is the headroom the rbias output stage was given. Lengths of 8 um and above at W=0.42 fall in a bin that fails parameter checking at ss (see ../notes/rf_unit-ss-model-bin.md), so the channel is split into six pieces of 7.5 um.

## Results

Schematic simulation, unit source on VREF, body on VWELL, VG from rbias. I_sat is the current with 0.5 V across the unit.

| Corner | VREF (V) | VG (V) | R0 (MOhm) | R0 Cf (us) | I_sat (nA) |
|--------|----------|--------|-----------|------------|------------|
| tt, 27 C, 1.8 V | 0.779 | 1.396 | 6.67 | 2.00 | 8.1 |
| tt, 0 C, 1.8 V | 0.732 | 1.358 | 6.75 | 2.02 | 7.3 |
| ss, 0 C, 1.62 V | 0.540 | 1.190 | 7.53 | 2.26 | 6.6 |
| ff, 70 C, 1.98 V | 1.047 | 1.630 | 5.82 | 1.75 | 10.7 |
| sf, 0 C, 1.62 V | 0.510 | 1.095 | 6.63 | 1.99 | 7.5 |
| fs, 70 C, 1.98 V | 1.077 | 1.721 | 6.72 | 2.02 | 9.1 |

R0 Cf is quoted with the nominal 0.3 pF. The pole-zero cancellation does not depend on R0, because Mf and the eight Mpz are the same unit on the same gate and see the same drain voltage. The saturated current is well short of 20 nA (see ../notes/rf_unit-discharge-current.md).
