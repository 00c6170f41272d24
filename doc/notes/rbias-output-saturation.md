# rbias: pull-up at the edge of saturation

With the 150 um rf_unit, VG sits only 0.171 V under VDD at fs, 70 C, 1.98 V with R low. The rbias pull-up, a pfet_01v8 W=1 L=1.5 with its gate on IB, runs at VSG(M1) and needs 0.153 V of saturation voltage there, so its output conductance rose tenfold and the loop's DC gain fell to 43 dB against 58 to 70 dB at the other corners (rbias_loop bench, schematic). A wider device at the same gate voltage only carries more current with the same saturation voltage, so we changed it to a pfet_01v8_hvt, whose higher VT puts it at a lower overdrive for the same VSG. The first try, W=2.5 L=1.5, halved the pull-up current to 0.16 to 0.25 uA and cut the phase margin to 57 degrees at ss, because the pull-down's transconductance follows that current and sets the pole on VG, now loaded by about 7 pF of unit gates. At W=7 L=1.5 the pull-up takes 0.40 uA at tt (0.42 uA before), saturates at 54 to 69 mV, keeps 54 dB of loop gain at fs, 70 C, and the phase margin is 67 to 75 degrees at all nine corners.
