# Core residual at ff

`make crossings` on 2d9f734 gave a residual tail at SA of 0.505% of the SA peak at ff, 70 C,
1.62 V with R and C low, against the 0.45% of the core_residual row (extracted core). The
same crossing gave 0.36% before rbias's units moved into the core's array and the timing path
was added on SHOUT, and the three corners and the other five crossings still meet the row.

The sign-off of 2d9f734 then gave +0.471% at ff itself (after 15 fC, with +0.214% at tt and
-0.246% at ss), so the row misses at a corner too, while every undershoot row still holds.

The cause has not been isolated. The likely one is the CSA's DC gain A, which the network's
own load R0/9 sets and which leaves Cdet/A of the charge on the detector
(core-residual-finite-gain.md). rbias now sets R0 for units centred on VREF, as Mf is, so R0
follows the poly more closely: 6.06 MOhm at ff against 6.69 at tt (rbias_loop, same run), and
a lower R0 lowers A. The case stays listed in signoff/pending (channel:spec:core_residual,
core:spec:core_residual and crossings-core-ff-hot-low) until it is mended. The first levers
are the Cpz units' oversize (4% today; 0%, 3% and 4% gave 0.49, 0.39 and 0.34% at ff when it
was set) and R0's trim.
