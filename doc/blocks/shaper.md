# Shaper

The shaper turns the current that the pole-zero network pushes into Y into a CR-RC2 pulse on SHOUT. Stage A is a transimpedance amplifier, an ota with + on VREF, - on Y and R_a parallel C_a from SA back to Y. Y is its summing node, so the CSA output drives Cpz into a virtual ground. Stage B is an inverting amplifier, R_in from SA into its summing node INB and R_b parallel C_b from SHOUT back to INB. A positive current into Y (detector electrons) makes SA fall and SHOUT rise. A 1.2 pF MIM from SHOUT to VSS limits the bandwidth of stage B's output-stage noise.

Stage A carries most of the gain (SA falls 0.33 V at 150 fC, stage B gain R_b/R_in = 2.1), because stage B's noise and the noise of R_in and R_b are referred to SA (see ../notes/shaper-noise.md).

## Ports

| Port | Function |
|------|----------|
| Y | stage A summing node, held near VREF, 2.4 pF Cpz from the CSA output |
| SA | stage A output, falls 0.33 V at 150 fC |
| SHOUT | shaper output, rises 0.51 V at 150 fC, drives 1 pF and the discriminator |
| VREF | reference for both stages |
| IBA, IBB | 5 uA sunk by the bias block, stage A and stage B |
| VDD, VSS | supply |

The block draws 95 uA: stage A 30 uA (20 uA tail, 5 uA output, 5 uA reference), stage B 65 uA (20 uA tail, 40 uA output, 5 uA reference). Stage A needs little output current because SA only swings down and its NMOS sinks. Stage B's 40 uA pull-up covers the rising edge into its 2.7 pF Cc, C_b, the 1.2 pF output capacitor and the load (see ../notes/shaper-stage-b-linearity.md).

## Shaping network

Each element is one res_high_po (w=1, 326 Ohm per um plus 260 Ohm) or one square MIM (2 fF/um2), and its size is a subckt parameter. The time constants are much shorter than the 100 ns of an ideal CR-RC2 because both ota loops add their own delay; stage B's loop, at 2.2 MHz, is the slowest pole of the shaper.

| Parameter | Element | Size | Value at tt |
|-----------|---------|------|-------------|
| la | R_a | l=155 | 50.8 kOhm |
| wca | C_a | 13 x 13 | 0.34 pF |
| lin | R_in | l=91 | 29.9 kOhm |
| lb | R_b | l=192 | 62.8 kOhm |
| wcb | C_b | 14.53 x 14.53 | 0.42 pF |

R_a C_a is 17 ns and R_b C_b is 27 ns. Most of the peaking time is the CSA's rise and stage B's loop, so the network moves it slowly. C_a is the lever: 15 % less C_a takes about 3 ns off the peaking time and adds 1.5 % to the peak. C_b hardly moves the peaking time, but it sets the gain and the slope of the full-scale rise. It is 25 % larger than the gain alone needs, because with 0.34 pF and this C_a the 150 fC peak at ss fell 2.1 % below the model's small-signal chain (../notes/shaper-peaking-wire-loads.md).

The network carries the estimated wiring of Y, SA, INB and SHOUT, 50 to 250 um of metal 2 at 0.17 fF/um, and the ota carries that of its own nets. SHOUT's 42.5 fF covers its run to the discriminator, the timing path and the pin.

## Results

Whole channel on the extracted core, pulse bench (150 fC, 5 nA leakage) and core bench for SA, from the sign-off run S4 of the datasheet at tt, ss and ff and from the crossings run X4 at sf (0 C, 1.62 V, R and C high).

| Figure at 150 fC | tt | ss | ff | sf |
|------------------|----|----|----|----|
| SHOUT peak (mV) | 512 | 531 | 471 | 537 |
| peaking time (ns) | 202.6 | 209.7 | 202.9 | 207.5 |
| undershoot (% of peak) | 0.41 | 0.47 | 0.23 | 0.49 |
| SA swing (V) | 0.33 | 0.36 | 0.28 | 0.36 |
| Y swing (mV) | 61 | 57 | 65 | 56 |

The integral nonlinearity from 15 to 150 fC is 0.46, 0.28 and 0.70 % at tt, ss and ff (S4, linearity bench) and 0.59 % at fs, 70 C, 1.98 V (X4). At ss SA falls to about 0.13 V at full scale (scratch copies of the pulse bench), below the 0.21 V that stage A's output NMOS (W=10 L=2, sized apart from its mirror) was sized for, and the peak still stays linear there. The shaper adds 512 e rms to the ENC at tt (S4, noise bench; see ../notes/shaper-noise.md).

Idle SHOUT sits 6.8 mV above VBL at tt with 5 nA leakage (S4, hits bench). SA sits 3.9 mV below VREF: 1.7 mV is the systematic input offset of stage A from its separately sized output NMOS, and 2.2 mV is the 40 nA that the pole-zero units pass into Y flowing through the larger R_a. Stage B multiplies this by 2.1.

## Stability

Each loop was broken at the INN pin of its ota in the whole channel with the Tian double injection (a 0 V source with 1 V AC in one run, a 1 A AC current into the ota side in a second run). With Tv = -v(network side)/v(ota side) from the first run and Ti = iy/(1 - iy) from the second (iy the current through the 0 V source towards the network), the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2). The sign of Ti was checked on a resistive loop with a known gain. The figures are those of the shaper_loop bench in the datasheet's run S4.

| Loop | tt | ss | ff |
|------|----|----|----|
| stage A crossover (MHz) | 4.38 | 5.02 | 3.84 |
| stage A phase margin (deg) | 95 | 104 | 86 |
| stage B crossover (MHz) | 2.27 | 2.24 | 2.30 |
| stage B phase margin (deg) | 71 | 76 | 68 |
