# TOUT through start-up

The first cut of the latch, armed by HIT and ZC alone, gave two TOUT edges in the timing bench's start-up run at tt (`signoff sim signoff/channel.toml timing --corner tt --samples 0`). While VDD ramps through 1.3 to 1.45 V, SHOUT swings about 100 mV up and down like a pulse with HIT high, and about 25 us after the ramp SHOUT drifts over VTH and back over 9 us with HIT high again. The drift gives SHOUT less its copy of under 2 mV, so an arm comparator that needs about 4 mV removes the second edge. The swing during the ramp looks like a real pulse, so a power-on hold now keeps both latches clear until a small copy of the reference has charged about 1 pF, which at tt is 12 us after the supply starts to ramp. Both edges are gone at tt (same command).

Over 30 mismatch samples at tt, 7 samples still give one TOUT edge through start-up (`signoff sim signoff/channel.toml timing --corner tt --samples 30 -j 2`). The hold's copy of the reference and the arm comparator's threshold both spread with mismatch, and in those samples the latch, released at about 12 us, is armed by SHOUT's drift over VTH some 25 us after the ramp. A longer hold, past that drift, is the next step. The row stays on signoff/pending.

At ff, 1.98 V, 70 C, the hold was not enough (`signoff sim signoff/channel.toml timing --corner ff --samples 0`, one edge through start-up). The arm comparator's output overshoots for about 10 ns after its tail switches on, and HIT_LATE rose after only 6 ns there, so the overshoot set the arm latch when SHOUT drifted over VTH. HIT_LATE now rises after about 12 ns at ff, and ZA is enabled one inverter after HIT_LATE (see zc-walk-isolated.md). The edge is gone at tt, ss and ff (same command).

With the copy at 1 pF on 93 kOhm and the slow switch-off of SLOW_B, the sign-off of 2d9f734
gave one start-up edge again at ff: HIT rose 21.04 us after the ramp started, as the baseline
drifted over VTH, and TOUT 23 ns later. tt and ss gave none.

## A hold until the channel has settled

The bench's 40 us start-up run hid how long the baseline keeps moving. Run on for 1.2 ms
(scratch copies of the timing bench's start-up case with the hold of 2d9f734, extracted core),
SHOUT came back to 3 mV above VBL by 30 us at ff, rose again to 24.2 mV at 85.6 us, 0.8 mV
under the 25 mV step, and fell to 7 mV below VBL at 100 us. At ss it stood 70 mV above VBL at
34 us and 20 mV below at 100 us. The channel's start-up row gives up to 400 us at the three
corners and 539 us at the crossings. So any hold tuned to end just after the last edge seen
would still let a mismatch sample or a crossing fire TOUT on a later drift, and the arm
comparator's threshold cannot tell a fast drift from the start of a small pulse either,
because the failing drift at ff gave only 1.7 mV of SHOUT over its copy and still armed the
latch through the switch-on of the HIT-switched stages.

The hold now lasts until the channel has settled. The reference copy charging PORC is 28
devices of W=0.42 L=8 in series, about 4 nA, into an NMOS gate of W=20 L=20 (3.4 pF), and a
weak PMOS snaps PORC to VDD once the inverter has flipped. With the first try, 20 devices,
READY rose 560 us after the ramp at ss and ff (scratch runs), too close to the 539 us of the
crossings. With 28 devices the timing bench, whose start-up case now runs 1.2 ms, gives:

| corner | READY after the ramp | SHOUT settled within 1 mV | last HIT before READY | TOUT edges |
|--------|----------------------|---------------------------|-----------------------|------------|
| tt | 796.8 us | 216.4 us | 14.9 us | 0 |
| ss | 782.0 us | 165.0 us | 18.5 us | 0 |
| ff | 786.8 us | 194.3 us | 11.0 us | 0 |
| tt, 30 mismatch samples | 673 to 1004 us | 208 to 233 us | 13.9 to 15.9 us | 0 in every sample |

(`signoff sim signoff/channel.toml timing --corner CORNER --samples 0` on f296b47, and
`--samples 30 -j 3` at tt, extracted core; figures startup_hold_us, startup_shout_settle_us,
startup_last_hit_us and startup_tout_edges.) The hold's spread over mismatch is that of a few
nA from a long, weakly inverted copy of the reference, 68 us sigma, and its earliest release
is still 134 us past the slowest settling of the start-up row at the crossings (539 us).

The hold draws nothing once READY is high, because the stack then has no drop across it: the
channel's idle power is 646.07 uW at tt (`signoff sim signoff/channel.toml power --corner tt
--samples 0` on 3f2cfb8, extracted core). TOUT is
therefore not available for about 0.8 ms after power-up, well after the 500 us that the
startup row allows the channel to settle.
