# Shaper

The shaper turns the current that the pole-zero network pushes into Y into a CR-RC2 pulse on SHOUT. Stage A is a transimpedance amplifier, an ota with + on VREF, - on Y and R_a parallel C_a from SA back to Y. Y is its summing node, so the CSA output drives Cpz into a virtual ground. Stage B is an inverting amplifier, R_in from SA into its summing node INB and R_b parallel C_b from SHOUT back to INB. A positive current into Y (detector electrons) makes SA fall and SHOUT rise.

## Ports

| Port | Function |
|------|----------|
| Y | stage A summing node, held near VREF, 2.4 pF Cpz from the CSA output |
| SA | stage A output, falls 0.18 V at 150 fC |
| SHOUT | shaper output, rises 0.50 V at 150 fC, drives 1 pF and the discriminator |
| VREF | reference for both stages |
| IBA, IBB | 5 uA sunk by the bias block, stage A and stage B |
| VDD, VSS | supply |

The block draws 50 uA, 25 uA per stage including the 5 uA reference of each. Stage A needs little output current because SA only swings down, so 5 uA of its share went to stage B's pull-up (see shaper-stage-b-linearity.md).

## Shaping network

Each element is one res_high_po (w=1, 326 Ohm per um plus 260 Ohm) or one square MIM (2 fF/um2), and its size is a subckt parameter. The three time constants are shorter than the 100 ns of an ideal CR-RC2 because both OTA loops add their own delay, which the retuning absorbs.

| Parameter | Element | Size | Value at tt |
|-----------|---------|------|-------------|
| la | R_a | l=88 | 29.0 kOhm |
| wca | C_a | 27.2 x 27.2 | 1.50 pF |
| lin | R_in | l=91 | 29.9 kOhm |
| lb | R_b | l=337 | 109.8 kOhm |
| wcb | C_b | 13 x 13 | 0.35 pF |

R_a C_a is 43 ns and R_b C_b is 38 ns. The peak scales with R_a (which also sets the SA swing) and with R_b/R_in. The peaking time is lengthened mostly by C_a and less by C_b, because a smaller C_b also slows the stage B loop. Near the working point, 1 um on wca moves the peaking by 1 to 2 ns at tt.

## Results

The testbench injects the CSA output as an ideal current into Y, 8 Q/tau exp(-t/tau) with tau = 100 ns, with 2.4 pF in series with 1 kOhm from Y to AC ground for the Cpz and the CSA output, and 1.1 pF on SHOUT.

| Figure at 150 fC | tt | ss | ff | sf | fs |
|------------------|----|----|----|----|----|
| SHOUT peak (V) | 0.498 | 0.472 | 0.539 | 0.495 | 0.507 |
| peaking time (ns) | 199 | 213 | 197 | 189 | 215 |
| SA swing (V) | 0.176 | 0.175 | 0.180 | 0.174 | 0.181 |
| Y swing (mV) | 42 | 38 | 48 | 38 | 47 |

The gain is 3.32 mV/fC at tt with 0.06 % integral nonlinearity from 15 to 150 fC, and 3.29 mV/fC with 0.03 % at sf/0C/1.62V. At sf, where VREF is 0.51 V, SA bottoms out at 0.34 V and the stage A output NMOS keeps 98 mV above its saturation voltage. Y does not stay within a few mV (see shaper-y-swing.md). The shaper adds 1220 e rms to the ENC at 14 pF (see shaper-noise.md).

## Stability

Each loop was broken at the INN pin of its ota with the Tian double injection (a 0 V source with 1 V AC in one run, a 1 A AC current into the ota side in a second run). With the ota side current ix, the returned current iy, and the voltage ratio of the first run Tv, the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2), where Ti = -iy/ix. The method agreed with an L/C break on a follower. Stage A sees the 2.4 pF plus 1 kOhm on Y, and stage B sees R_in to SA and 1.1 pF on SHOUT.

| Loop | tt | ss | ff | sf | fs |
|------|----|----|----|----|----|
| stage A crossover (MHz) | 6.1 | 8.7 | 4.9 | 7.1 | 5.2 |
| stage A phase margin (deg) | 77 | 79 | 64 | 80 | 73 |
| stage B crossover (MHz) | 2.9 | 3.0 | 2.8 | 3.3 | 2.5 |
| stage B phase margin (deg) | 83 | 89 | 77 | 84 | 81 |
