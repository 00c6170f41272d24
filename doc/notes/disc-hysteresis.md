# Discriminator hysteresis three times too large

The first sizing used a W=50 L=5 input pair and a cross-coupled to diode ratio of 1.1, and the ramp bench (ramp_tt.cir, schematic simulation at tt) measured 18.5 mV of hysteresis instead of 5 mV. The pair ran at a gm/ID of only about 10, so the 10 % current imbalance that trips the latch needed 9 mV on each side. We changed the pair to W=100 L=2.5 (same area, gm/ID 16) and lowered the ratio to 1.047 (cross-coupled W=1.57 against 1.5), which gives 4.8 mV at tt, 4.2 mV at ss and 5.1 mV at ff.
