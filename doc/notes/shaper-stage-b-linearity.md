# Stage B nonlinearity from its pull-up current

With stage A at 10 uA tail and 15 uA output and stage B at 2.5 uA tail and 12.5 uA output, the 150 fC peak was 4.6 % above ten times the 15 fC peak and the integral nonlinearity was 1.1 % of full scale (inl.sh, schematic simulation at tt). During the rising edge of SHOUT the summing node INB moved 68 mV and the second-stage NMOS of stage B was nearly off, because the PMOS source has to supply the load, C_b, C_c and the R_in current all at once. Stage A does not need its output current for the signal, since SA only swings down and its NMOS sinks. We moved 5 uA from stage A's output to stage B's output (stage A 25 uA, stage B 25 uA, the same 50 uA in total), and the nonlinearity dropped to 0.06 % at tt and 0.03 % at sf/0C/1.62V.
