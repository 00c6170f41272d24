# Timing bench: the step limit

The timing bench took about 290 s a run in CI, 9475 CPU-s for its 33 runs. Its pulse runs were
3 us long with the step held to 1 ns by `tran 1n 3u`, and its 40 us start-up run to 5 ns, so
ngspice took about 3100 points for each charge, most of them while nothing moved.

Left to its own step control, with a 10 ns limit, the bench took 95 s at tt but TOUT came
7.9 ns early at 150 fC (348.5 ns after the charge against 356.4 ns) and 6.5 ns early at
15 fC. The crossing itself moved by 0.2 ns, and the preamplifier's output crossed zero at the
same time in both runs, so the error was in the decision stage and the latch. Their nodes are
small, and a step across their switching point was accepted. With a 5 ns limit TOUT came
within 0.11 ns of the 1 ns run at 15 and 150 fC (scratch copies of the bench at tt, runs of
3 us, extracted core), and a 4 ns limit was taken first. It did not hold: with a second RC
delay added in zc (zc-firing-point.md), TOUT at 50 fC came 3.1 ns early at 4 ns while 1 and
2 ns gave the same edge (359.8 ns after the charge), with the same preamplifier output in
every run. The bench now uses a 2 ns limit. On that netlist every figure of the full bench at
2 ns came within 0.05 ns of the same bench at 1 ns at tt (walk 3.448 against 3.482 ns, TOUT
at 15 fC 370.24 against 370.29 ns).

The slope of SHOUT less its copy at the crossing was fitted over 2 ns either side, which needs
a sample every nanosecond. It now comes from a parabola through the five samples nearest the
crossing when fewer lie within 2 ns, and the fit fails if they reach more than 50 ns away.

The runs now end 1.4 us after their charge, where SHOUT is within 0.2 mV and the supply
current within 0.2 uW of idle after 150 fC at tt, and start 0.2 us before it. The 40 kHz
power takes the pulse's energy over those 1.4 us, which loses 0.05 pJ of 34.2 pJ at 100 fC.
The idle power and the preamplifier's offset are taken over the 130 ns before each run's
own charge. The offset was taken over the microsecond before the 50 fC charge, which now
reaches back into the 15 fC run; over the 30 samples of the sign-off of 2d9f734 that
microsecond lay in the idle tail of the earlier, longer run.

Against the bench of 2d9f734 at tt the new one gives the same walk within 0.04 ns (3.442
against 3.474 ns, `signoff sim signoff/channel.toml timing --corner tt --samples 0` on f296b47
and on 2d9f734's bench here, extracted core), and TOUT at 15 fC within 0.15 ns.

The 31 runs of `signoff sim signoff/channel.toml timing --corner tt --samples 30 -j 3` on
f296b47 took 98.7 CPU-minutes, 191 s a run, on a machine shared with other simulations,
against 287 s a run for the 33 runs of the sign-off of 2d9f734 and 269 s for one run of the
old bench at tt here. That is about two thirds of the old cost, not a third. The 2 ns limit
keeps about 800 points in each 1.6 us run, and the start-up run, now 1.2 ms long with a 1 us
limit, takes about 30 s of each run. A 4 ns limit cost about 15% less (133 against 157 s for
single runs at tt at a similar load), but it is not safe (above).
