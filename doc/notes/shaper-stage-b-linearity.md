# Stage B nonlinearity from its pull-up current

With stage A at 10 uA tail and 15 uA output and stage B at 2.5 uA tail and 12.5 uA output, the 150 fC peak was 4.6 % above ten times the 15 fC peak and the integral nonlinearity was 1.1 % of full scale (inl.sh, schematic simulation at tt). During the rising edge of SHOUT the summing node INB moved 68 mV and the second-stage NMOS of stage B was nearly off, because the PMOS source has to supply the load, C_b, C_c and the R_in current all at once. Stage A does not need its output current for the signal, since SA only swings down and its NMOS sinks. We moved 5 uA from stage A's output to stage B's output (stage A 25 uA, stage B 25 uA, the same 50 uA in total), and the nonlinearity dropped to 0.06 % at tt and 0.03 % at sf/0C/1.62V.

With the noise rework (see shaper-noise.md) stage B has a 2.7 pF Cc, a 63 kOhm R_b and a 1.8 pF output capacitor, and its pull-up is 40 uA. At 150 fC INB still moves about 155 mV during the rising edge, because the 2.2 MHz loop has little gain at the signal frequencies, but the peak stays linear: 0.26 % of full scale at tt (linearity bench) and 0.25 % at sf/0C/1.62V (ten charges in a scratch copy of the bench deck). With the old 17.5 uA pull-up, a 2 pF Cc and a 55 kOhm R_b, the edge slewed: the 150 fC peak came out about 30 % high, 273 ns late, and the nonlinearity was 5 % of full scale.
