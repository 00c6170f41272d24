# Shaper noise is about five times its budget

The shaper's own contribution to the ENC is 1220 e rms at 14 pF, against 250 e budgeted (noise_shaper.cir, .noise at SHOUT from 1 kHz to 200 MHz, ideal CSA current into Y, divided by 3.32 mV/fC, schematic simulation at tt). The OTA noise is injected after the Cpz differentiator, so it is only low-pass filtered on the way to SHOUT, and the full-scale signal at SA is only 0.18 V.

| Source | ENC (e rms) |
|--------|-------------|
| stage B transistors | 915 |
| stage A transistors | 685 |
| R_in | 257 |
| R_a | 211 |
| stage B nulling resistor | 202 |
| R_b | 133 |
| stage A nulling resistor | 127 |

Within each stage the NMOS mirror load contributes more than the pair. Halving the load W/L again would only take stage B from 49 to 43 nV/rtHz and costs input range. Lowering the stage B loop crossover from 4.0 to 2.9 MHz (C_c from 0.24 to 0.29 pF, R_z from 65 to 33 kOhm) and retuning the peaking brought the total from 1370 e to 1220 e. Reaching 250 e would need several times the current in both input pairs, or more gain ahead of stage B (a larger SA swing), and so belongs to the channel plan.
