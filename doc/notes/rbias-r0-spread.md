# rbias: R0 spread over mismatch

With four parallel units hung from a copy of VREF against a poly resistor of R0/4, R0 spread with sigma 5.6% over 30 mismatch samples at tt (5.86 to 7.53 MOhm, `signoff sim signoff/channel.toml rbias_loop --corner tt`, extracted core). Printing the loop's nodes per sample showed two causes. The pair's offset (X against Y, sigma 0.84 mV) was compared with a drop of 21 mV, and its correlation with R0 was -0.90. The copy of VREF at the top of the units differed from the channel's VREF by 2.3 mV rms, and a unit's conductance moves by about 0.7% per mV of its source against VWELL.

We now compare two strings of four core units (2 R0) with 2 R0 of poly at 6.7 nA, a drop of 76 mV. The strings are centred on the channel's own VREF line through a level-shift resistor whose current is a fixed multiple of the sink current, from reference cells of the same size, so the centre stays within 0.9 to 4.3 mV of VREF over the corners and crossings. The sinks are four times larger (32 units each), the pair and mirror twice. Over 30 samples at tt R0 now spreads from 6.53 to 6.82 MOhm, sigma 1.2% (same command). The parts printed by the bench have sigma 0.77% (offset), 0.66% (sinks), 0.44 mV (centre) and 0.39% (units against the unit measured at VREF).

Longer sinks (L 20 instead of 7.5) cut the sink part to 0.58% and R0's sigma to 1.0%, but their 40 pF of gate made the start-up 576 us (../notes/rbias-startup-gate-charge.md), so the sinks stay at L 7.5.
