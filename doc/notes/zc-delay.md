# Comparator delay far outside its window

The comparator's delay from the crossing to TOUT is 37 to 42 ns at 150 fC over tt, ss and ff, against the 4 to 8 ns aimed for (`signoff sim signoff/channel.toml timing --corner CORNER --samples 0`, schematic zc, extracted core). The first version, with its decision stage driving the latch through a plain inverter, took 35 to 52 ns from 150 to 15 fC in a block bench, because DECIDE only swings to about 1 V and the inverter's threshold sat near its top. The current-source inverter (SWING) removed that part. What is left is the preamplifier's lag of 31 to 49 ns: its 4 uA pair drives 230 kOhm loads carrying the pair's drain and the decision stage's gate capacitance. The lag is nearly the same for every slope, so walk sees only its change, 1.4 to 3.4 ns from 50 to 150 fC. A shorter lag needs a smaller load resistance with a larger decision pair, or more current in the preamplifier. The first raises the offset, and the second does not fit the 650 uW row, which the channel meets with 3.5 uW to spare.
