cairn-shaper rate: a seeded Poisson train of 100 fC pulses at 40 kHz mean, 1 ms at steps up to 50 ns
* The fixture's own pulse carries nothing, and cairn_shaper.rate puts the train's PWL
* source (itrain IN 0) in front of these lines.
.param q=0 leak=5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(shout) v(xdut.csaout)
* The step may grow to 50 ns between pulses, where most of the millisecond is quiet. The
* first 200 us of the train at 10, 20 and 50 ns gave peaks within 0.26 mV of each other and
* levels within 0.04 mV, and 50 ns took 98 s against 165 s.
tran 10n 1m 0 50n
wrdata rate.txt v(shout) v(xdut.csaout)
.endc
