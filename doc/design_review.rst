Design review
=============

The architecture was reviewed before any circuit was drawn, by hand calculation from the
kit's model files and threshold tables. Each finding below names the case that
broke the architecture, the change made for it and the run or test that now covers it.
Figures in the first two columns of DR1 to DR11 come from that hand calculation, not from
simulation. DR12 to DR18 come from a reading of the first cut's netlists and sign-off runs,
DR19 to DR23 from a hand calculation on the revised plan, DR24 to DR28 from a reading of the
drawn channel's sign-off runs with two added runs at the weakest crossing, and DR29 to DR33
from a hand calculation on the plan of the timing path and the repairs. The figures in the last column
come from the runs named there: schematic unless the extracted core is named.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With a single-OTA multiple-feedback filter, Y was an inner node rather
       than a virtual ground. At 150 fC and tt it moved +115/-40 mV and pushed
       charge back through Cpz into the CSA, so the peak fell from 251 mV to
       222 mV and the saturated Mpz ran away from Mf.
     - serious
     - Stage A is a transimpedance stage with Y as its inverting input, and
       stage B adds the last pole, so the blocks compose.
     - ``pulse.y_swing_mv`` at every corner. It reads 45 to 55 mV, not a few
       mV, and stays on the pending list (y-swing)
   * - DR2
     - Reference noise reached IN through the 20:1 mirror of the fold sink
       (about 2,550 e at ff, 70 C), with 740 e more from the load and 470 e
       from VREF on the OTA input.
     - fatal
     - The sink and load gate lines are RC-filtered inside the CSA, and VREF
       is decoupled by at least 20 pF, for at most 100 e together.
     - ``noise.enc_csa_e``, ``noise.enc_bias_e`` and the other shares at every
       corner
   * - DR3
     - A sink with 0.4 V at ss has gm/ID of at most 6.5, so sink and load
       lifted M1's white noise to about 4.3 nV/rtHz and ENC reached 1,080 to
       1,160 e at ff, 70 C.
     - serious
     - M1 at 160 uA with a 30 uA output branch, a degenerated sink whose gm is
       at most half of M1's, the two-stage shaper, and a budget with every
       source in it.
     - ``enc`` row at every corner
   * - DR4
     - With low capacitance Cf is 0.263 pF and the full-scale step is 571 mV.
       At VSG(M1) = 0.90 V the output top came within 15 mV of the load's
       limit at fs, 70 C.
     - serious
     - VSG(M1) of at least 0.95 V at fs, 70 C, 1.98 V, with the swing
       budgeted at fs, 70 C and sf, 0 C, 1.62 V.
     - Operating points at both crossings (doc/notes/csa-input-vsg.md gives
       VSG(M1) = 0.956 V at fs, 70 C, 1.98 V). ``make crossings`` runs the
       linearity bench at fs, 70 C, 1.98 V and the pulse bench there and at
       sf, 0 C, 1.62 V (doc/crossings.md)
   * - DR5
     - The saturated current of the feedback unit is about Vov / 2n times
       1/R0, so 10 nA at 6.67 MOhm needs 0.17 V of overdrive. A 50 mV bias
       in rbias set a chord of 1.3 to 1.6 R0, so tau_f came out at 1.4 to
       1.75 us.
     - serious
     - The unit is sized for a pinch-off overdrive near 120 mV at 0 C and at
       least 20 nA saturated, and Mr sits within 20 mV of VREF.
     - ``rbias_loop.r0_mohm`` and ``rbias_loop.tau_f_us`` at every corner
   * - DR6
     - The net discharge is the saturated current less the leakage. With 5 nA
       and a 10 nA unit a full-scale pulse took 23 to 50 us to clear, past the
       30 us window.
     - serious
     - At least 20 nA saturated, and the pulse bench runs for 60 us with 5 nA
       so that the return is seen.
     - ``recovery`` row on ``pulse.recovery_us`` (at most 40 us, every
       corner) in an 80 us run. The first cut's unit saturated at 7 to 8 nA;
       the present one (DR12) returns in 18.5 us at tt, 26.1 us at ss and
       12.0 us at ff
   * - DR7
     - The SHOUT baseline carries the shaper's offsets. With 10 um2 lvt pairs
       the spread was 6.9 mV against a 12.5 mV threshold.
     - serious
     - A 0.5 V full scale (7.5 fC is 25 mV), OTA and discriminator pairs sized
       for low offset, and the threshold referred to VBL (DR11).
     - ``hits_mismatch`` row, 30 samples at tt
   * - DR8
     - The isolated p-well on VREF took about 0.1 pC from a full-scale pulse,
       moving VREF by 1 to 4 mV and costing 1 to 2.5% of the peak.
     - minor
     - The well has its own replica, VWELL, decoupled and feeding nothing
       else.
     - ``pulse.vref_step_mv`` and ``pulse.vwell_step_mv``
   * - DR9
     - A 510 us start-up run at a 1 ns step cost about 23 minutes a corner.
     - serious
     - Every deck sets its step from its physics (50 ns for start-up, 10 to
       20 ns for pulses).
     - Per-bench times printed by ``make signoff`` in the CI log
   * - DR10
     - The PZ network loads the CSA output with R0/8, so 80 dB of DC gain over
       the swing could not be met. The well also forward-biases briefly at
       power-up.
     - minor
     - The 80 dB target was dropped, since the closed-loop pole is part of
       the shaping, and INL is held by the linearity bench. The forward bias
       at power-up only speeds the well's charging.
     - ``inl`` and ``startup`` rows
   * - DR11
     - A threshold VTH given as an absolute voltage cannot work, because the
       SHOUT baseline follows VREF = VDD - VSG(M1), which moves with supply and
       temperature. At tt a 1.80 V to 1.83 V step moves the baseline by about
       30 mV, past the 25 mV threshold, and a bench that sets VTH from the
       idle SHOUT level at each corner is a trim.
     - serious
     - A unity-gain buffer brings VREF out on the VBL pin, and the user sets
       VTH as a fixed step above VBL. The hits bench applies the same 25 mV
       step at every corner and never reads the idle SHOUT level.
     - ``hits`` and ``hits_mismatch`` rows
   * - DR12
     - The feedback unit saturated at 7 to 8 nA and idled near its knee with
       5 nA of leakage, so the CSA had not returned 200 us after 150 fC at
       ss, and a few kHz of full-scale pulses would latch it.
     - serious
     - Ten nfet_01v8_lvt devices of W=0.42, L=15 in series (150 um), the
       longest stack that keeps 0.15 V of gate headroom (DR19).
     - ``recovery`` row (at most 40 us after 150 fC with 5 nA, every corner)
       and ``rbias_loop.isat_na`` at every corner and crossing (15.7 nA at
       tt, 12.8 nA at ss, 21.3 nA at ff, rbias_loop)
   * - DR13
     - The fault that drops one of eight Mpz units was not caught, and no
       figure saw the replica's residual directly.
     - serious
     - The core bench (benches/core.sp) prints the residual tail at SA after
       15 and 150 fC. Its row exposed a 3 to 4% slow tail from the CSA's
       finite gain (the 14 pF detector keeps Cdet/A of the charge), which the
       Cpz units, 7.7% larger than Cf, now cancel, together with the short
       early tail of the same finite gain at ff
       (doc/notes/core-residual-finite-gain.md,
       doc/notes/core-residual-fast-low-supply.md).
     - ``core_residual`` row in signoff/channel.toml and signoff/core.toml;
       faults ``drop_mpz_unit_core`` and ``drop_mpz_unit_small`` (caught),
       ``drop_mpz_unit`` (missed and listed)
   * - DR14
     - The shot-noise resistor of the noise bench was sized at 27 C at every
       corner.
     - minor
     - The resistor is given at 27 C with tc1 = 1/300.15 per kelvin, so it
       is 2kT/(qI) at the run's own temperature. An expression in temper made
       ngspice drop its noise altogether.
     - ``noise.enc_detector_e`` at ss and ff
   * - DR15
     - ENC was 1141 e at ff against 1200 e with estimated wire loads, and
       extraction of IN's wiring would eat the margin.
     - moderate
     - ENC is judged on the extracted core. IN carries about 113 fF of
       drawn wiring against the 200 fF estimate, so the levers (sink
       degeneration, gain moved into stage A) were not needed.
     - ``enc`` row on the extracted core
   * - DR16
     - Idle SHOUT sits about 9 mV above VBL at tt, so the 25 mV step is a
       16 mV threshold.
     - moderate
     - Listed. The hits rows hold, also over mismatch at ff, 70 C, 1.62 V,
       where stage A's mirror load is now wlu=0.2 for its pair's headroom.
     - ``hits``, ``hits_mismatch``, ``hits_supply_temperature``,
       ``hits_fast_low_supply`` and ``hits_mismatch_fast_low_supply`` rows;
       pending (baseline-offset)
   * - DR17
     - Y moves about 50 mV at full scale against a few mV, and the pulse dips
       about 0.4% below its baseline 0.8 us after the peak.
     - moderate
     - Listed. The levers are stage A's crossover (power) or a larger C_a
       with the gain moved to stage B (noise).
     - ``pulse.y_swing_mv``, ``undershoot_stretch``; pending (y-swing,
       undershoot-stretch)
   * - DR18
     - The corners were closed on three process sections only. The crossings
       of the specification's ranges (slow and cold at the high supply, fast
       and hot at the low supply, passives against transistors) and the sf
       and fs sections, where VREF and VG reach their extremes, had been run
       as operating points only.
     - serious
     - Each block's shortest bench runs once at six crossings, set in
       crossings/crossings.toml, and every row is judged there with the
       limit of its locked row.
     - ``make crossings`` and doc/crossings.md. The thinnest case, hits at
       ff, 70 C, 1.62 V, is kept as the ``hits_fast_low_supply`` row and over
       mismatch as ``hits_mismatch_fast_low_supply``. The core bench was added
       to the crossings too
   * - DR19
     - VDD - VG = VSG(M1) - VGS(unit) is smallest at fs, 70 C, where the rbias
       pull-up leaves saturation.
     - serious
     - The unit is sized at fs, 70 C, 1.98 V with R low, and the pull-up is
       a pfet_01v8_hvt with a low saturation voltage.
     - ``rbias_loop.vg_headroom_v`` at the fs crossing (0.171 V), and the
       ``bias_loop_phase_margin`` rows
   * - DR20
     - At fixed R0, I_sat falls as 1/R0 squared, so the fast NMOS with R high
       is the weakest case, and mismatch spreads it further.
     - serious
     - At least 12 nA at the corners and 10 nA at the crossings, recovery
       within 40 us.
     - ``recovery`` row, ``rbias_loop.isat_na`` at the crossings (10.2 nA at
       ff, 27 C with R high, 10.9 nA at sf, 0 C, where the CSA returns in
       37.3 and 33.3 us) and across 30 samples
       (``bias_loop_phase_margin_mismatch``)
   * - DR21
     - The chain is not three real poles (area over peak 259 ns against at
       least 369 ns), so a model of three real poles peaks 30% low.
     - serious
     - The model takes the network's current into Y, stage A and stage B as
       closed-loop transfers from one AC run with the real source and load of
       each, fitted with complex poles, and the front end's large-signal gain
       from a block run into a held Y (doc/blocks/model.md). A model of the
       small-signal chain alone came out 5.3% low at 150 fC, and the shaper's
       own large-signal terms overshot (doc/notes/model-large-signal-gain.md).
     - ``model_agreement`` and ``model_small_agreement`` at tt, ss and ff on
       the extracted core; fault ``stage_b_output_current``
   * - DR22
     - A core bench that held Y with a source would hide the replica's first
       failure mode, the movement of Y.
     - serious
     - The core bench loads the core with shaper stage A (stage B stays as
       stage A's own load), and the channel's rows run on the extracted core.
       The limit of 0.45% of the SA peak is derived in signoff/channel.toml
       from the 1% undershoot row. csa_loop alone keeps the schematic csa and
       pznet, because it opens the loop inside the drawn core.
     - ``core_residual`` row; the undershoot rows on the extracted core
   * - DR23
     - A Poisson rate run cannot measure the mean baseline shift within CI.
     - serious
     - The rate bench runs the channel at tt with a seeded Poisson train of
       100 fC at 40 kHz for 1 ms and compares each pulse's peak with the
       model fed the same arrivals. Its limit of 3.5% of the model's single
       peak is derived in signoff/channel.toml. The mean shift and the
       energy resolution against rate come from the model (``make records``,
       doc/model_records.md).
     - ``rate_peak_difference`` row at tt (3.06%); the level before each
       pulse is listed (rate-baseline)
   * - DR24
     - The rate row passed because two model errors cancelled: the model was
       1.04% low on an isolated 100 fC pulse and high on a pulse arriving
       384 ns after another (level 142.3 against 127.4 mV), because the
       model's train scaled the idle small-signal shape to 100 fC.
     - serious
     - The model's pulse takes its shape at each charge from a block run with
       Y free (benches/model/pileup.sp: the core loaded by the shaper, 15 to
       250 fC from idle and 100 fC 0.2 to 8 us after an earlier pulse), with
       stage B driven by the recorded SA waveform (benches/model/stage_b.sp).
       Its gain against the CSA level and on a falling edge comes from the
       same pairs. The channel's own pulses are never fitted. The rate rows'
       limits are derived term by term in signoff/channel.toml, piled pulses
       included, which lowered the peak row's limit from 3.5 to 2.73%.
     - ``rate_peak_difference``, ``rate_train_difference`` and
       ``rate_level_difference`` at tt (doc/notes/rate-cancelling-errors.md)
   * - DR25
     - The energy resolution against rate left out the gain change with the
       CSA level where a pulse arrives (1.08% rms in the transistor train,
       about 2.5% FWHM alone), so 1 kHz and 40 kHz gave the same figure.
     - serious
     - The model's energy resolution against rate adds the rms of the gain
       over the CSA levels of a seeded 4000-pulse train at that rate, and the
       rate bench prints the transistors' and the model's spread of the clean
       pulses side by side.
     - ``rate_spread_difference`` at tt; ``model.energy_resolution_pct`` at
       40 kHz against ``energy_resolution_1khz_pct``
   * - DR26
     - The full-scale pulse never ran at ff, 27 C, 1.8 V with R and C high,
       where the unit saturates lowest (10.2 nA). There it took 38.0 us, and
       28.3 to 56.6 us over 30 mismatch samples, because R0 spread 5.5%
       sigma (a 14 mV comparison against a 0.9 mV amplifier offset).
     - serious
     - rbias compares two strings of four core units, centred on VREF by a
       matched poly level shift, with 2 R0 of poly at a 140 mV drop, with a
       pair twice as large and sinks four times larger, at twice the string
       current that the offset alone needs, so that start-up stays within
       500 us at every crossing. R0 spreads 1.2%
       sigma over 30 samples at tt (was 5.6%; 1.4% in the sign-off of
       2d9f734). I_sat at the crossing reached
       10.6 nA, not the 11.3 nA aimed for (three attempts in
       doc/notes/rf_unit-weakest-crossing-recovery.md), but with R0's
       smaller spread the full-scale pulse clears there in 35.6 us, and in
       30.7 to 39.7 us over 30 samples (``signoff run
       signoff/weakest_crossing.toml`` on fd18fba). The datasheet states
       the rate that holds there.
     - ``recovery_weakest`` and ``recovery_weakest_mismatch`` in
       signoff/weakest_crossing.toml; ``rbias_loop`` prints R0's parts
       (offset_pct, sink_pct, centre_mv, string_pct)
   * - DR27
     - The 3 x 3 rf_unit array had no dummies and sat off-centre in its
       p-well, so every Mpz was an edge unit and Mf the only inner one, and
       rbias's units, which set R0, were in another cell.
     - moderate
     - Every rf_unit is in one 7 x 7 array in one deep n-well p-well, centred
       with 5 um to spare on each side: Mf in the centre, the eight Mpz
       around it, rbias's eight units point-symmetric in the next ring with
       eight dummies, and an outer ring of 24 dummies, so that no active unit
       is an edge unit. The claim of a centroid for M1 and the fold sink was
       dropped.
     - LVS (527 devices) and DRC in signoff/core.toml, ``core_residual``,
       every channel row on the new extraction; doc/layout_core.png
   * - DR28
     - CI grew too long as rows were added (2534 s for make check on a loaded
       machine). The hits bench cost 4289 CPU-s and the pulse bench 2381.
     - moderate
     - The pulse bench stops once the CSA output is within 2 mV of its idle
       level (80 us at most), and the hits bench puts its four pulses 4 to
       8 us apart and runs 26 us instead of 62 us. Both give the same
       figures at tt as before (496.4 mV, 0.395% undershoot, 18.95 us;
       three hits with a 6.9 mV baseline offset).
     - The bench-time table that ``make signoff`` prints in the CI log, and
       the CI total. With the timing bench (about 270 s a run over 36 runs)
       and the model's stage B replays, make check is still over 30 minutes
       on 8 cores, and that is listed in signoff/pending (ci-time)
   * - DR29
     - The zero crossing itself walks 2.8, 5.2 and 1.8 ns from 45 to
       150 fC at tt, ss and ff, and a comparator offset moves the switching
       point about 1 ns per mV, so a 5 ns walk aim could not hold at ss.
     - serious
     - The crossing's own walk at full scale came mostly from stage B
       charging a 5 pF copy on 19 kOhm. The copy is now 1 pF on 93 kOhm
       (doc/notes/zc-walk-isolated.md, zc-shout-load.md). Each charge of the
       timing bench runs from idle, since a train piled up on the CSA and
       hid the real walk. Walk is printed with its crossing, offset and
       delay terms.
     - ``timing_walk`` at tt, ss and ff; ``timing_walk_mismatch`` over 30
       samples
   * - DR30
     - A built-in idle offset cannot hold the timing comparator still across
       mismatch, and a comparator toggling on noise kicks SHOUT, which no
       noiseless transient shows.
     - serious
     - The decision stage and the arm comparator are biased only while HIT
       is high, and ZC and ZA are gated by a delayed HIT, so the comparator
       has no idle state to hold. Their switch-off is slowed through SLOW_B,
       because a hard switch-off kicked SHOUT down by about 3 mV.
     - ``timing.idle_margin_sigma`` in every sample; ``undershoot``,
       ``inl`` and the hits rows with the timing path on
   * - DR31
     - TOUT as a gate of HIT and the comparator fires late at the firing
       point, twice on a second toggle, and at power-up.
     - serious
     - TOUT comes from a transistor latch armed while HIT and ZA are high,
       set when ZC falls, cleared while HIT or a power-on hold is low.
     - ``timing_edges`` at every corner and ``timing_edges_mismatch`` over
       30 samples: 3, 9, 10.5, 15, 50, 75, 100 and 150 fC, two 50 fC pulses
       1.2 us apart, and the start-up ramp
   * - DR32
     - The planned R0 fix could not bring recovery within 40 us at the
       weakest crossing: the X and Y sinks alone spread R0 by 1.7%, and units
       hung below VREF conduct 13 to 23% more than Mf.
     - serious
     - As DR26: the string's middle sits at the VREF copy through a level
       shift whose current is a fixed multiple of the string current, the
       sinks are four times larger, and the comparison drop is 140 mV.
       Lifting VWELL and lengthening the unit were tried and could not reach
       11.3 nA within 0.15 V of VG headroom at fs, 70 C.
     - ``recovery_weakest_mismatch`` (met, 39.7 us in the slowest sample),
       ``rbias_loop`` R0 and its parts over 30 samples
   * - DR33
     - No block run supplied the model's large-signal pulse shape, because
       the one large-signal run held Y with 1 uF, and a shape fitted to the
       channel's own pulse would make the comparison circular.
     - serious
     - The model bench runs benches/model/pileup.sp and stage_b.sp at every
       corner and checks the composed model against its own block runs,
       never against the channel's pulse.
     - the model bench's block-run checks; ``model_agreement`` and the rate
       rows
   * - DR42
     - Only csa_bias carried wire loads. With those of every schematic block
       the 150 fC pulse peaked at 210.2 ns at tt.
     - minor
     - C_a from 0.55 to 0.34 pF and C_b from 0.34 to 0.42 pF.
     - ``peaking_typical``
