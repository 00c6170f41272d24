# The bias share was the ota bias lines, not VREF

In the first channel noise run the bias block gave 432 e rms at tt (noise bench, schematic). Integrating each device's output spectrum showed where: the IB_SB sink units 360 e, the IB_SA units 180 e, the reference units 100 e, and the VREF replica with its sink only 41 e. The same noise came through the reference diode of each ota (stage B's diode 217 e). It lay between 1 and 10 MHz and above 10 MHz, so it did not enter through the pair: the tail and output sources mirror the line noise into the ota output, and above the loop crossover nothing suppresses it (stage B's output source copies 3.5 times the 5 uA line).

Each ota now takes the gate of its tail and output sources from the reference diode through a res_high_po_0p35 of 500 um (about 0.5 MOhm) with a pfet_01v8_lvt W=20 L=10 gate capacitor to VDD (about 1.6 pF, in inversion), a corner near 200 kHz. This alone took the bias share from 432 e to 81 e and left the pulse unchanged (467 mV, 205 ns). The filter resistor's own noise lies below the corner, where the loops suppress it (36 e for stage A, 22 e for stage B at tt). Start-up is not slowed (startup bench 248 us at tt before and after).
