# Input offset above 1 mV with the first pair

The first shaper sizing (pair W=80 L=4, NMOS mirror load at L=6) gave an input-referred offset sigma of 1.2 mV for stage A and 1.3 mV for stage B over 40 mismatch samples (mcrun.sh, seeds 1 to 40, MC_MM_SWITCH=1, schematic simulation at tt). Besides the pair, the load was a large term in stage B, where 1.25 uA per side at W/L 0.25 left it only 9 um2 of gate. We kept the load W/L (gm/ID 9 against 15 to 18 for the pair), lengthened it to L=10 and grew the pair to W=140 (stage A) and W=120 (stage B) at L=4. The sigma is now 0.83 mV for stage A and 0.84 mV for stage B over 40 samples (0.96 mV and 0.89 mV over the first 20), at the cost of 1.6 pF of gate capacitance on Y and 1.1 pF on the stage B summing node.
