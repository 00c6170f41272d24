cairn-shaper rate: a seeded Poisson train of 100 fC pulses at 40 kHz mean, 1 ms at 10 ns steps
* The fixture's own pulse carries nothing, and cairn_shaper.rate puts the train's PWL
* source (itrain IN 0) in front of these lines.
.param q=0 leak=5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout) v(xdut.csaout)
tran 10n 1m
wrdata rate.txt v(shout) v(xdut.csaout)
.endc
