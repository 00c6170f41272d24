# Crossing walk from the comparator's input capacitance

With R_l at 98 kOhm and C_l at 0.6 pF, the crossing of SHOUT less its copy walked 7.0 ns from 50 to 150 fC at tt, against 2.6 ns for an ideal 100 ns copy of the same SHOUT (timing bench with the comparator's decision stage held off, schematic zc, extracted core). The 480 um2 input devices put about 0.4 pF on COPY, and that capacitance changes as the pair steers: a full-scale pulse turns the copy side fully on and the SHOUT side off, so the copy's time constant, and with it the crossing, depends on the amplitude. The same input capacitance on SHOUT changes SHOUT itself at ff, where an ideal copy of the loaded SHOUT walked 10.4 ns with C_l at 3 pF.

Walk of TOUT at ff over four values of C_l, with R_l C_l near 100 ns (`signoff sim signoff/channel.toml timing --corner ff --samples 0`):

| C_l | R_l | walk | crossing term |
|-----|-----|------|---------------|
| 0.6 pF | 98 kOhm | 13.1 ns | 13.5 ns |
| 1.5 pF | 62 kOhm | 12.8 ns | 13.4 ns |
| 3 pF | 31 kOhm | 9.1 ns | 9.9 ns |
| 5 pF | 19 kOhm | 6.4 ns | 7.2 ns |

C_l is now 5 pF (2500 um2 of MIM), which also cut the crossing term at tt from 3.1 ns (3 pF) to -0.6 ns. It loads stage B with 19 kOhm in series with 5 pF.

These figures came from the bench whose pulses followed each other 2.5 us apart and piled up on the CSA output. With each charge run from its own idle point, C_l at 5 pF turned out to slow stage B's rising edge at 150 fC, and C_l is now 1.5 pF with R_l at 62 kOhm (see zc-walk-isolated.md).
