# One missing Mpz unit stays inside the 1% undershoot limit

With one of the eight Mpz units removed (tests/faults/drop_mpz_unit.patch), a 150 fC pulse at tt undershoots by only 0.07% and a 15 fC pulse with no leakage by 0.79% (schematic, pulse and pulse_small benches at tt). We had expected an eighth of the 18% uncompensated undershoot, about 2.3%. At full scale Mf is saturated and the uncancelled tail is limited to the unit's saturation current of about 7 nA. In the linear region the tail is an eighth of Q/tau_f, but the shaper's pulse gain is higher than its DC transimpedance R_a, so the tail is a smaller share of the peak than the ideal CR-RC2 ratio gives. With all eight units removed the 15 fC pulse undershoots by 2.9% with 5 nA of leakage.

With the 150 um lvt unit, which saturates at about 16 nA at tt, the same fault gives 0.40% at tt and 0.43% at ss after 150 fC, and 0.68% at tt after 15 fC (schematic, pulse and pulse_small benches), against 0.27%, 0.34% and 0.23% without it. Still inside 1%.

With the core drawn and the Cpz units 4% larger than Cf, the fault (which now drops the unit from the drawing too) gives 0.43 to 0.54% after 150 fC and 0.72 to 0.88% after 15 fC at tt, ss and ff (extracted core, signoff sim with the patch applied). The core bench sees it directly: the residual at SA goes to -0.50 to -0.70% of the SA peak against the 0.45% of the core_residual row, which catches it (fault drop_mpz_unit_core).

The fault therefore does not fail the two undershoot rows, and those two entries stay on the pending list as missed cases. The design is not changed for it. The project's own row undershoot_small (15 fC, no leakage) now holds the replica in its linear region, where it measured 0.05% at tt with the first cut's unit and measures 0.23% with the present one.

With the Cpz units 7.7% larger than Cf (core-residual-fast-low-supply.md) the fault gives 0.64, 0.68 and 0.51% after 150 fC and 1.18, 1.01 and 1.37% after 15 fC at tt, ss and ff, and a core residual of -0.80, -0.66 and -1.00% (extracted core, signoff sim with the patch applied). The 15 fC undershoot row now catches it as well, while the 150 fC row still does not.
