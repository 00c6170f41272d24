# Core residual at ff, 70 C, 1.62 V

`make crossings` on 2d9f734 gave a residual tail at SA of 0.505% of the SA peak at ff, 70 C,
1.62 V with R and C low, against the 0.45% of the core_residual row (extracted core). The
same crossing gave 0.36% before rbias's units moved into the core's array and the timing path
was added on SHOUT, and the three corners and the other five crossings still meet the row.

The cause has not been isolated. The two changes that touch this case are the strings'
operating point (their middle now sits at VREF, where Mf works, and R0 is 6.69 MOhm at tt
against 6.67) and the core's larger extraction. The case stays listed in signoff/pending
(crossings-core-ff-hot-low) until it is mended.
