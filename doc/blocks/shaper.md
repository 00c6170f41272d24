# Shaper

The shaper turns the current that the pole-zero network pushes into Y into a CR-RC2 pulse on SHOUT. Stage A is a transimpedance amplifier, an ota with + on VREF, - on Y and R_a parallel C_a from SA back to Y. Y is its summing node, so the CSA output drives Cpz into a virtual ground. Stage B is an inverting amplifier, R_in from SA into its summing node INB and R_b parallel C_b from SHOUT back to INB. A positive current into Y (detector electrons) makes SA fall and SHOUT rise. A 1.8 pF MIM from SHOUT to VSS limits the bandwidth of stage B's output-stage noise.

Stage A carries most of the gain (SA falls 0.29 V at 150 fC, stage B gain R_b/R_in = 2.1), because stage B's noise and the noise of R_in and R_b are referred to SA (see ../notes/shaper-noise.md).

## Ports

| Port | Function |
|------|----------|
| Y | stage A summing node, held near VREF, 2.4 pF Cpz from the CSA output |
| SA | stage A output, falls 0.29 V at 150 fC |
| SHOUT | shaper output, rises 0.48 V at 150 fC, drives 1 pF and the discriminator |
| VREF | reference for both stages |
| IBA, IBB | 5 uA sunk by the bias block, stage A and stage B |
| VDD, VSS | supply |

The block draws 95 uA: stage A 30 uA (20 uA tail, 5 uA output, 5 uA reference), stage B 65 uA (20 uA tail, 40 uA output, 5 uA reference). Stage A needs little output current because SA only swings down and its NMOS sinks. Stage B's 40 uA pull-up covers the rising edge into its 2.7 pF Cc, C_b, the 1.8 pF output capacitor and the load (see ../notes/shaper-stage-b-linearity.md).

## Shaping network

Each element is one res_high_po (w=1, 326 Ohm per um plus 260 Ohm) or one square MIM (2 fF/um2), and its size is a subckt parameter. The time constants are much shorter than the 100 ns of an ideal CR-RC2 because both ota loops add their own delay; stage B's loop, at 2.2 MHz, is the slowest pole of the shaper.

| Parameter | Element | Size | Value at tt |
|-----------|---------|------|-------------|
| la | R_a | l=155 | 50.8 kOhm |
| wca | C_a | 16.5 x 16.5 | 0.55 pF |
| lin | R_in | l=91 | 29.9 kOhm |
| lb | R_b | l=192 | 62.8 kOhm |
| wcb | C_b | 13 x 13 | 0.34 pF |

R_a C_a is 28 ns and R_b C_b is 21 ns. To move the peaking time, scale C_a and C_b together (wca and wcb by the square root of the factor), which keeps the share of the two stages.

## Results

Whole channel with the real CSA, schematic, pulse bench (150 fC, 5 nA leakage) and a scratch copy of the bench deck for SA and for sf.

| Figure at 150 fC | tt | ss | ff | sf |
|------------------|----|----|----|----|
| SHOUT peak (mV) | 476 | 495 | 438 | 491 |
| peaking time (ns) | 203 | 209 | 202 | 189 |
| undershoot (% of peak) | 0.31 | 0.38 | 0.15 | 0.31 |
| SA swing (V) | 0.286 | | | 0.298 |
| Y swing (mV) | 50 | 47 | 55 | 49 |

The integral nonlinearity from 15 to 150 fC is 0.26 % at tt (linearity bench). At sf/0C/1.62V, where VREF is 0.51 V, SA bottoms out at 0.208 V and the stage A output NMOS (W=10 L=2, sized apart from its mirror) keeps 46 mV above its saturation voltage; the peak stays linear there (0.25 % of full scale from ten charges in the scratch deck, 0.59 % for the first netlist by the same method). The shaper adds 531 e rms to the ENC at tt (see ../notes/shaper-noise.md).

The SHOUT baseline sits 8.2 mV above VBL on average at tt with 5 nA leakage (20 mismatch seeds, whole channel, sigma 3.7 mV; the first netlist gave 4.6 mV and 3.6 mV). SA sits 3.9 mV below VREF: 1.7 mV is the systematic input offset of stage A from its separately sized output NMOS, and 2.2 mV is the 40 nA that the pole-zero units pass into Y flowing through the larger R_a. Stage B multiplies this by 2.1.

## Stability

Each loop was broken at the INN pin of its ota in the whole channel with the Tian double injection (a 0 V source with 1 V AC in one run, a 1 A AC current into the ota side in a second run). With Tv = -v(network side)/v(ota side) from the first run and Ti = iy/(1 - iy) from the second (iy the current through the 0 V source towards the network), the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). The sign of Ti was checked on a resistive loop with a known gain.

| Loop | tt | ss | ff |
|------|----|----|----|
| stage A crossover (MHz) | 7.0 | 10.5 | 5.3 |
| stage A phase margin (deg) | 101 | 102 | 91 |
| stage B crossover (MHz) | 2.15 | 2.10 | 2.19 |
| stage B phase margin (deg) | 68 | 72 | 65 |
