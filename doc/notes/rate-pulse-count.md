# Counting the pulses of a train

The rate bench fails when fewer pulses reach half of the single 100 fC peak than it expects, so that a stimulus that never arrived cannot pass. At first it expected every pulse with 300 ns before the next arrival to rise that far above its own starting level. Pulse 26 of the seeded train arrives 283 ns after pulse 25, on its falling edge, where SHOUT is 251 mV up and still falling. Its window peak is 405 mV, but the rise over its starting level is only 151 mV, so the bench reported 35 of 36 pulses and stopped.

A pulse is now expected to peak only when the one before it is at least 1 us earlier and the next at least 300 ns later. The crowded pulses are still compared with the model, only not counted. With seed 511 the bench expects 34 and finds 34.
