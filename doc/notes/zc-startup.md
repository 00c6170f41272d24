# TOUT through start-up

The first cut of the latch, armed by HIT and ZC alone, gave two TOUT edges in the timing bench's start-up run at tt (`signoff sim signoff/channel.toml timing --corner tt --samples 0`). While VDD ramps through 1.3 to 1.45 V, SHOUT swings about 100 mV up and down like a pulse with HIT high, and about 25 us after the ramp SHOUT drifts over VTH and back over 9 us with HIT high again. The drift gives SHOUT less its copy of under 2 mV, so an arm comparator that needs about 4 mV removes the second edge. The swing during the ramp looks like a real pulse, so a power-on hold now keeps both latches clear until a small copy of the reference has charged about 1 pF, which at tt is 12 us after the supply starts to ramp. Both edges are gone at tt (same command).

Over 30 mismatch samples at tt, 7 samples still give one TOUT edge through start-up (`signoff sim signoff/channel.toml timing --corner tt --samples 30 -j 2`). The hold's copy of the reference and the arm comparator's threshold both spread with mismatch, and in those samples the latch, released at about 12 us, is armed by SHOUT's drift over VTH some 25 us after the ramp. A longer hold, past that drift, is the next step. The row stays on signoff/pending.

At ff, 1.98 V, 70 C, the hold was not enough (`signoff sim signoff/channel.toml timing --corner ff --samples 0`, one edge through start-up). The arm comparator's output overshoots for about 10 ns after its tail switches on, and HIT_LATE rose after only 6 ns there, so the overshoot set the arm latch when SHOUT drifted over VTH. HIT_LATE now rises after about 12 ns at ff, and ZA is enabled one inverter after HIT_LATE (see zc-walk-isolated.md). The edge is gone at tt, ss and ff (same command).

With the copy at 1 pF on 93 kOhm and the slow switch-off of SLOW_B, the sign-off of 2d9f734
gave one start-up edge again at ff: HIT rose 21.04 us after the ramp started, as the baseline
drifted over VTH, and TOUT 23 ns later. tt and ss gave none. The copy's longer time constant
makes a fast drift look like the start of a pulse to the arm comparator. A power-on hold that
lasts until the baseline has settled (about 400 us) or an arm level above the drift would
remove it; neither has been tried yet, and the row is listed in signoff/pending.
