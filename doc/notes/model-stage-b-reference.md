# Stage B driven from a recorded SA

The pile-up block run drives stage B with the SA waveform recorded in the run of the core and stage A, as a PWL source on SA. In the first version of the stage B deck the front end stayed idle, and SHOUT came out 1.45% low against the pile-up run's own SHOUT on a 100 fC pulse (323.05 against 327.79 mV at tt, extracted core, scratch runs of both decks on the rate bench's netlist).

## Cause

With SA held by the source and no charge on IN, stage A's loop is open. Y is then set by R_a and C_a from the forced SA alone and swings about 100 mV further than in the closed loop. Stage A's input pair couples that swing into VREF, which moved 1.6 mV away from its value in the pile-up run. VREF is stage B's reference, and stage B passes it to SHOUT with a gain of about 3.

## Fix

The stage B deck repeats the pile-up run's charges, so the front end drives Y as it did there and stage A's input sees the same swing. The stage B run then differs from the pile-up run's own SHOUT by at most 0.84 mV on the 100 fC runs and 1.95 mV on the 250 fC run (model bench at tt, composition_error_pct and composition_error_all_pct).
