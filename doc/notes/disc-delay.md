# Discriminator firing after the pulse peak

With W=2 L=8 diode loads, W=2.07 L=8 cross-coupled loads, a W=1 L=8 gain-stage mirror and a 5 uA tail, a 50 mV shaped pulse (200 ns peaking, threshold at 25 mV) fired 192 ns after it crossed VTH, which is after its peak (pulse_tt.cir, schematic simulation at tt). Each load node carried about 300 fF, and the hysteresis latch regenerates only weakly at a ratio near 1.04, so the node has to be charged by the small current difference that the slowly rising input produces. Shrinking the loads to W=1.5 L=6, cutting the gain-stage mirror to a third (W=0.5 L=6) and raising the tail to 7.5 uA brought the delay to 115 ns at tt (111 ns ss, 119 ns ff) within the 15 uA budget.

This is still the weakest point of the block. A pulse has to peak about 10 mV above VTH to fire at tt, ss and sf and up to 15 mV above at ff and fs, so the 15 fC pulse keeps only 10 to 15 mV of margin. A faster version needs either more tail current or less load capacitance, and the latter costs offset.
