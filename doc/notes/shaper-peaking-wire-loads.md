# Shaper: peaking time with the wire loads

The peaking time was centred on netlists that carried no wiring outside the drawn core and csa_bias, and it sat 0.7 ns inside the 210 ns limit at tt. Once every schematic block carried its estimated wire loads (0.17 fF/um of metal 2 over each net's run in the floorplan), the 150 fC pulse peaked at 210.21 ns against 209.27 ns without them (`signoff sim signoff/channel.toml pulse --corner tt --samples 0`, extracted core), outside the row.

The wire loads moved ENC at ff from 1114 to 1152 e (noise bench). The output noise rose by 0.4%, but the 15 fC pulse that the bench divides by lost part of the timing path's switch-on kick and peaked at 43.8 mV instead of 45.1 mV.

Every attempt below ran on a scratch copy with the wire loads, extracted core, one bench at one corner with `--samples 0` unless a sample count is given.

| change from C_a 0.55 pF, C_b 0.34 pF, XCO 1.2 pF | peaking at tt | what else it did |
|---|---|---|
| XCO 1.0, 0.8, 0.6 pF | 208.8, 207.4, 206.2 ns | too little |
| C_a and C_b both 5%, 10% smaller | 209.1, 207.9 ns | too little |
| C_b 15% smaller | 209.7 ns | C_b hardly moves the peak |
| R_a 20% smaller | 198.8 ns | peak 417 mV against 504 mV, ENC 1236 e at ff |
| C_a 38% smaller (0.34 pF) | 202.1 ns | model row at ss 2.13% against 2% (model bench) |
| C_a 30% smaller, XCO 0.8 pF | 200.5 ns | model row at ss 2.40% |
| C_a 0.34 pF, C_b 50% larger | 203.0 ns | model row at ss 0.36%, walk 4.85, 5.70 and 2.16 ns at tt, ss and ff against 2.98, 4.03 and 0.60 ns before |
| C_a 0.34 pF, C_b 25% larger (0.42 pF) | 202.6 ns | kept |

The peaking time is mostly the CSA's rise and stage B's loop, so the network's time constants move it slowly. A smaller C_a speeds stage A and raises the pulse, and at ss its full-scale rise then comes out 2% lower than the model's small-signal chain predicts, while the 15 fC pulse still agrees. A larger C_b gives the gain back and slows the full-scale rise again, which brings the model within 1.2% at ss. Too large a C_b moves the 150 fC zero crossing later against the 50 fC one and adds walk, so C_b is 25% larger than before.

With C_a at 0.34 pF and C_b at 0.42 pF the model bench gives 0.11, 1.16 and 0.87% at 150 fC and 0.68, 1.09 and 0.51% at 15 fC at tt, ss and ff, and the timing bench over 30 samples at tt gives walk of -2.39 to 8.56 ns and one wrong edge in 4 samples, against -2.45 to 8.58 ns and 5 samples before.
