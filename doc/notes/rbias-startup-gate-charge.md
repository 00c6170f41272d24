# rbias: start-up tail from the units' gate charge

With rbias's units moved into the core as two strings of 2 R0, the start-up bench at tt went from 198 to 576 us (schematic core, startup bench). Probing the transient showed X and Y balanced at 150 us while VG was still 100 mV short of its final value, and VG then crept up with a time constant near 100 us. While VG moves, the 4.2 pF of gate of the eight units pushes current into the strings. X is fed by a current sink, so that current lifts X, and the loop reads it as a resistance error. With the former R0/4 hung from a low-impedance node this zero sat 16 times higher and settled within microseconds.

A capacitor from VG to Y of half the units' gate (2.1 pF) cancels the charge but also the zero that holds the loop's phase margin: the margin fell to 2 to 17 degrees. 1 pF kept 52 to 68 degrees at tt, ss and ff with start-up up to 515 us. The design now has 0.5 pF with the 10 pF Miller capacitor, which gives 67 to 76 degrees and 247 to 397 us at the three corners (schematic core), but 520 us at fs, 70 C, 1.98 V with R low (crossings, extracted core).

A pull-up on the sink diode while VG is low cut the tail but made a second stable state. With VG at 0 V the large sink current cannot flow through the 13 MOhm resistor, so Y collapses, while the p-well diode of the units holds X up. The loop then holds VG at 0 V, and the DC operating point of the rbias_loop bench found that state at fs, 70 C. There is no such pull-up.
