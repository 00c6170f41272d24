# Late TOUT edges at the firing point

With the start-up edges gone, the timing bench over 30 mismatch samples at tt still gave one
wrong TOUT edge in 6 samples, every one of them from the 9 or 10.5 fC pulse at the
discriminator's firing point (`signoff sim signoff/channel.toml timing --corner tt --samples 30
-j 3` on cd235dc with its 4 ns step limit, extracted core). In five of them HIT rose 3 to 9 ns
before the first zero of SHOUT less its copy and TOUT came 100 to 144 ns after that zero, past
the 100 ns in which the bench takes an edge as at the crossing. In the sixth HIT rose 7 ns
after the zero, and TOUT still came 38 ns after it. The same run with the 2 ns step limit
(f296b47) gave one wrong edge in 6 samples again and none through start-up in any sample.

## Cause

HIT's own switching kicks SHOUT less its copy by about 5 mV within 10 ns (10.7 to 5.7 mV at
15 fC at ff, 4.1 to 0 mV at 10.5 fC in sample 1 at tt), so a pulse near the firing point can
show a first zero at HIT's edge and its real crossing some 40 ns later. The preamplifier lags
the difference by about 38 ns, so when the arm comparator is enabled, 14 ns after HIT, its
load nodes still show the difference of some 25 ns before HIT, which can lie above the arming
level. The latch is then armed for a crossing that the preamplifier has nearly reached, and
the decision stage, still recovering from its own switch-on, gives TOUT 38 to 144 ns after the
first zero.

## Attempts

Enabling the arm comparator later, from a second RC delay after HIT_LATE, was tried on
scratch copies of the bench (2 ns step limit, extracted core):

| arm enable after HIT | firing-point cases | 15 fC at ff |
|----------------------|--------------------|-------------|
| 14 ns (as built) | armed, TOUT late in 6 of 30 samples at tt | one edge |
| about 50 ns | no TOUT in the cases tried (tt, two mismatch samples) | no edge |
| about 39 ns | no TOUT in the cases tried | no edge |

At ff the 15 fC pulse raises HIT only 84 ns before its crossing, and its preamplifier output
falls from about 54 mV above idle at HIT + 13 ns, where the latch armed, to 40 mV at
HIT + 39 ns, where it did not. Any enable late enough to miss the firing point's lagged difference
also misses the smallest pulse that must fire at ff. Neither delay was kept. The levers left
are the kick itself (zc-shout-load.md), which would leave the firing point's difference
clean, and an arming level taken from the decision stage's own output rather than a second
comparator on the same lagged nodes.
