# The shaped gain follows the feedback units' state

The rate bench's 1 ms train at tt (seed 511, 37 pulses of 100 fC, extracted core) gives 327.8 mV for every pulse that arrives after the CSA has returned, and 332 to 339 mV for a pulse that arrives while the CSA is still up from an earlier one. The pulse rides on no tail (the SHOUT level before it is within 1.5 mV of idle), and the CSA step is the same 293 to 297 mV, so the extra 1 to 3.4% is gain. A model that adds copies of one pulse whose amplitude depends on the charge alone (commit 53b2e69) missed the rate_peak_difference row with 3.52% of its single 100 fC peak at pulses 13 and 19 (CSA 213 and 215 mV up, 3.8 us after the pulse before). Only 0.16% of that was its error on a pulse from idle, and 3.35% came from the train, where the row's derivation allows 1.5%.

The gain depends on where the feedback units sit on their current law. Two-pulse runs of the same netlist (a 100 fC pulse from idle, then others 1 to 3 us later) give these rises at SHOUT:

| leakage | Mf drain-source at idle | pulse from idle | pulse on a raised CSA |
|---|---|---|---|
| 0 | 0 mV | 324.6 mV | 337.3 to 338.8 mV |
| 5 nA | 31 mV | 327.8 mV | 338.1 to 339.1 mV |
| 12 nA | 116 mV | 334.0 mV | 339.2 mV |

Stage A's output swing grows by 4% (from -194 to -202 mV at 5 nA), and Y moves 35 to 37 mV in both cases. We read it as the Y swing of DR17 acting on the replica. In the linear region each Mpz unit's current follows its own drain-source voltage, and Y rising by 35 mV while IN falls by 6 mV takes current from Mpz that Mf still carries. Once the units are saturated their currents no longer follow the drain, so the full 8Q reaches Y. A pulse from idle is therefore the low case. Its gain rises with the leakage, and the share of pulses in the high case rises with the count rate.

At 40 kHz about a third of the pulses come within 10 us of an earlier one (15 of 36 gaps in the seeded train), so the photopeak gets a second component a few percent high. The design is not changed for it. The levers would be stage A's loop gain at signal frequencies, as in DR17. The model of commit 965d07c scales each pulse by the front end's gain at the CSA level where it arrives, and with it the row is met at 3.15% (rate bench at tt). Pulses on a CSA 60 to 215 mV up now agree within 1.5%, and those 340 to 470 mV up come out 1.3 to 2.1% high in the model.

The worst pulse is now pulse 7, 384 ns after pulse 6, where the model is 3.15% high. The model's pulse from idle falls more slowly than the transistors' and is 4 to 11 mV high from 250 to 450 ns after the arrival, so the level under pulse 7 is 142.5 mV in the model against 127.4 mV (the 15.1 mV of baseline_difference_mv). The derivation of the row gives such piled pulses no term, because no row holds the model's shape on the falling edge.

The same runs show that the CSA keeps its gain well past the model's top swing. The train takes the CSA output 762 mV above idle (pulse 20) with a full 338 mV rise at SHOUT, while the model's top swing is 658 mV. In the two-pulse runs with 5 nA a third pulse takes it 861 mV above idle and still rises 337 mV. With 12 nA of leakage the third pulse stops the CSA at 1.74 V, 56 mV under VDD, and its rise falls to 139 mV.

The model now takes the gain against the CSA level from two-pulse block runs with Y free, where this mechanism acts, instead of the held-Y front end (rate-cancelling-errors.md).
