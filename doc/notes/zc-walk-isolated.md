# Crossing walk with each charge from the idle point

Once the timing bench ran every charge from the idle operating point, walk at tt was -8.22 ns against the 8 ns limit, with a crossing term of -9.28 ns (`signoff sim signoff/channel.toml timing --corner tt --samples 0`, schematic zc, extracted core, R_l 19 kOhm and C_l 5 pF). The 150 fC crossing came 315.4 ns after the charge, where the 50 fC crossing came at 306.1 ns.

## Cause

We first suspected the preamplifier's input capacitance on COPY, which changes as the pair steers. A scratch copy of the bench that ran only the 50 and 150 fC pulses and saved SHOUT and COPY ruled it out. An ideal 100 ns RC copy of the simulated SHOUT, computed afterwards, crossed 302.9 ns and 313.1 ns after the charge, a walk of -10.2 ns, about as large as the real copy's -9.3 ns. The walk was already in SHOUT itself.

At 150 fC SHOUT peaked 232.5 ns after the charge, against 216.5 ns at 50 fC, and its rising edge topped out at 4.15 mV/ns where three times the 50 fC slope is 7.05 mV/ns. Stage B was slewing. Its 40 uA pull-up charges about 10 pF on SHOUT (XCO, the fixture's 1 pF, Cc, the pair's gate and the current into R_l C_l), and with C_l at 5 pF up to 13 uA of it went into the copy, because SHOUT stood up to 241 mV above COPY across only 19 kOhm.

## Fix and attempts

All walk figures are in ns, 50 to 150 fC. The scratch runs give the crossing term only, at tt, ss and ff models with 1.8 V, 27 C and typical resistors and capacitors. The signoff runs are `signoff sim signoff/channel.toml timing --corner CORNER --samples 0` (schematic zc, extracted core).

| change | run | tt | ss | ff |
|--------|-----|----|----|----|
| none (19 kOhm, 5 pF) | signoff, crossing term | -9.28 | | |
| none (19 kOhm, 5 pF) | signoff, walk | -8.22 | | |
| R_l 62 kOhm, C_l 1.5 pF | scratch, crossing term | -2.2 | -3.3 | -1.2 |
| R_l 62 kOhm, C_l 1.5 pF | signoff, walk | -0.68 | -0.06 | -2.11 |

With C_l at 1.5 pF the copy draws about a third of the current, the 150 fC peak moves 8 ns later than the 50 fC peak instead of 16 ns, and walk is met at the three corners. The real copy now crosses 13 to 16 ns later than an ideal 100 ns copy, because the pair's input capacitance adds to the smaller C_l. That only shifts every crossing by the same amount.

The same run at ff gave one TOUT edge through start-up (timing_edges missed). It was not caused by the smaller C_l. The scratch start-up run at the signoff's ff conditions (1.98 V, 70 C, low resistors and capacitors) gave the edge with C_l at 5 pF as well. SHOUT drifts over VTH about 21 us after the ramp starts, so HIT rises with SHOUT only 0.5 mV above its copy. The arm comparator's output AOUT overshoots to 0.73 V for a few ns after its tail switches on, about 10 ns after HIT, while HIT_LATE had already risen after 6 ns. ZA pulsed high, the arm latch was set, and the decision stage's own start-up then gave ZC a falling edge.

| change | run | result at ff |
|--------|-----|--------------|
| HIT delay resistor l=1200 (four times) | signoff | 14 wrong edges, no walk |
| HIT delay resistor l=600, ZA enabled by an inverter after HIT_LATE | signoff | 0 wrong edges, walk -2.11 |

The long delay removed the start-up edge but every pulse then gave TOUT about 30 ns after HIT. ZA was enabled by HIT_LB, one inverter ahead of HIT_LATE, and ZC_B is held high while HIT_LATE is low, so with the arm comparator settled the arm latch was set while ZC_B still stood high. ZA is now enabled by HIT_LATE_B, an inverter after HIT_LATE, so ARM cannot be set before ZC_B follows SWING. The delay resistor at l=600 makes HIT_LATE rise 14.2 ns after HIT at tt and 12.4 ns at ff (scratch runs of a 50 fC pulse), past the AOUT overshoot.

The peaking row then missed at tt with the 1.5 pF copy, and the copy went to 1 pF on 93 kOhm with stage B's output capacitor at 1.2 pF (zc-shout-load.md).
