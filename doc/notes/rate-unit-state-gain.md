# The shaped gain follows the feedback units' state

The rate bench's 1 ms train at tt (seed 511, 37 pulses of 100 fC, extracted core) gives 327.8 mV for every pulse that arrives after the CSA has returned, and 332 to 339 mV for a pulse that arrives while the CSA is still up from an earlier one. The pulse rides on no tail (the SHOUT level before it is within 1.5 mV of idle), and the CSA step is the same 293 to 297 mV, so the extra 1 to 3.4% is gain. The pulse-by-pulse difference from the model (the model of commit 53b2e69) reaches 3.52% of its single 100 fC peak at pulses 13 and 19 (CSA 213 and 215 mV up, 3.8 us after the pulse before), against the 3.5% of the rate_peak_difference row. Of that, 0.16% is the model's own error on a pulse from idle (pulse 0, 327.2 mV against 327.8 mV) and 3.35% is what the train adds, where the row's derivation allows 1.5%. Pulses 2, 20, 23, 32 and 33 come within 0.4% of the limit, all of them on a CSA 180 to 470 mV up.

The gain depends on where the feedback units sit on their current law. Two-pulse runs of the same netlist (a 100 fC pulse from idle, then others 1 to 3 us later) give these rises at SHOUT:

| leakage | Mf drain-source at idle | pulse from idle | pulse on a raised CSA |
|---|---|---|---|
| 0 | 0 mV | 324.6 mV | 337.3 to 338.8 mV |
| 5 nA | 31 mV | 327.8 mV | 338.1 to 339.1 mV |
| 12 nA | 116 mV | 334.0 mV | 339.2 mV |

Stage A's output swing grows by 4% (from -194 to -202 mV at 5 nA), and Y moves 35 to 37 mV in both cases. We read it as the Y swing of DR17 acting on the replica. In the linear region each Mpz unit's current follows its own drain-source voltage, and Y rising by 35 mV while IN falls by 6 mV takes current from Mpz that Mf still carries. Once the units are saturated their currents no longer follow the drain, so the full 8Q reaches Y. A pulse from idle is therefore the low case. Its gain rises with the leakage, and the share of pulses in the high case rises with the count rate.

At 40 kHz about a third of the pulses come within 10 us of an earlier one (15 of 36 gaps in the seeded train), so the photopeak gets a second component a few percent high. The model's train adds copies of one pulse whose amplitude depends on the charge alone, so it predicts no such step. The fixes are in the design (stage A's loop gain at signal frequencies, the levers of DR17) or in the model (a gain taken from a pulse on a raised CSA level). Neither is made here, and the row stays pending.

The same runs show that the CSA keeps its gain well past the model's top swing. The train takes the CSA output 762 mV above idle (pulse 20) with a full 338 mV rise at SHOUT, while the model's top swing is 658 mV. In the two-pulse runs with 5 nA a third pulse takes it 861 mV above idle and still rises 337 mV. With 12 nA of leakage the third pulse stops the CSA at 1.74 V, 56 mV under VDD, and its rise falls to 139 mV.
