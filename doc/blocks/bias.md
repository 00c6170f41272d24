# Bias block

The bias block turns the external 10 uA IBIAS into one 5 uA source and six 5 uA sinks, and it makes VREF and VWELL from two replicas of the CSA input device. Every output is a cascoded mirror, so its current holds within 0.1 % over the node voltages the blocks present and within 0.5 % over the supply range. The cascode gate voltages are generated from IBIAS itself, so there is no self-biased loop and no start-up circuit.

## NMOS mirror

IBIAS flows into the pin, through a 27 kOhm res_high_po (XRN) and into four parallel reference stacks (XNRC cascode on top of XNRB mirror). The gate of the mirror devices (NGATE) is taken below the resistor and the cascode gates are the IBIAS pin itself, 0.27 V higher. This is the usual resistor-biased wide-swing cascode. It leaves the mirror devices about 0.3 V of drain voltage (their saturation voltage is 0.17 V), and every sink holds its current within 0.5 % down to 0.3 V at the output (tt).

All NMOS mirror devices are the same W=5 L=8 unit at 2.5 uA (gm/ID 10), with a W=5 L=1 cascode unit on top. A 5 uA sink is two units in parallel and the reference is four. The long channel keeps flicker noise low. Identical units are used because a W=5 device next to a W=20 reference runs 4 % low in these models (see ../notes/bias-replica-width.md). The kit's mult= parameter only scales the mismatch term and not the current (see ../notes/bias-mult.md), so parallel units are separate instances.

## PMOS mirror

Two NMOS units sink 5 uA out of a PMOS reference built the same way: a pfet_01v8_lvt W=10 L=8 mirror (XPRB), a W=10 L=1 cascode (XPRC) and a 53 kOhm resistor (XRP) that sets the cascode gate PCAS 0.27 V below the mirror gate. One copy (XP1B, XP1C) sources 5 uA into IBN_CSA. The lvt devices keep PCAS above 0.6 V at 1.62 V, which the NMOS sink under it needs.

## VREF and VWELL

Each reference is one pfet_01v8 W=8 L=0.95, diode-connected from VDD, carrying 2.5 uA from one NMOS unit. This is the current density of M1 (64 of these devices at 160 uA), so VREF follows V(IN) over process, temperature and supply. The replicas run at 2.52 uA because the bench IBIAS source has 10 MOhm in parallel and so delivers 10.08 uA.

VREF connects to the replica directly. A 1 MOhm series filter was tried: it lowered VREF's share of the ENC from 41 to 30 e rms at tt and left the pulse figures unchanged, and it was dropped to keep VREF a low-impedance node, since behind the filter it would settle with a 23 us time constant.

Each node is decoupled to VSS by three pfet_01v8 W=100 L=10 devices (3000 um2 of gate oxide per node) with the gate on the node and source, drain and n-well on VSS. The oxide is then in accumulation. An NMOS capacitor would not invert at ss, where VREF is only 0.54 V and the NMOS threshold is 0.57 V. Including the wells, the two capacitors take roughly 6500 um2.

## Ports

| Port | Direction | Current | Node voltage seen |
|------|-----------|---------|-------------------|
| IBIAS | in | 10 uA into the pin | 0.98 V at tt |
| VREF | out | none (gates only) | VDD minus VSG of M1 |
| VWELL | out | none DC, 0.1 pC per full-scale pulse | equal to VREF |
| IBN_CSA | out | 5 uA sourced | 0.5 to 0.8 V (csa NMOS diode) |
| IBP_CSA, IB_RB, IB_SA, IB_SB, IB_BL, IB_DISC | out | 5 uA sunk each | VDD minus 0.7 to 1.1 V (PMOS diodes) |
| VDD, VSS | supply | 20.2 uA inside the block at tt | |

The internal current is IBIAS (10.08 uA), the PMOS reference leg (5.04 uA) and the two replicas (2 x 2.52 uA). The seven 5 uA outputs count in the blocks they feed.

## Results

Schematic simulations with the bench IBIAS source (10 uA with 10 MOhm in parallel, from VDD) and voltage sources on the outputs.

Output current against output voltage, at each corner's own supply and temperature:

| Corner | Sink at VDD - 0.6 V | Sink at VDD - 1.2 V | IBN_CSA at 0.4 V | IBN_CSA at 1.0 V |
|--------|--------------------|--------------------|------------------|------------------|
| tt, 27 C, 1.8 V | 5.042 uA | 5.041 uA | 5.043 uA | 5.040 uA |
| ss, 0 C, 1.62 V | 5.030 uA | 5.028 uA | 5.025 uA | 5.022 uA |
| ff, 70 C, 1.98 V | 5.055 uA | 5.053 uA | 5.060 uA | 5.056 uA |
| sf, 0 C, 1.62 V | 5.034 uA | 5.032 uA | 5.028 uA | 5.024 uA |
| fs, 70 C, 1.98 V | 5.051 uA | 5.049 uA | 5.055 uA | 5.052 uA |

Output current against supply, sinks at VDD - 0.9 V and IBN_CSA at 0.65 V:

| Corner | Sink at 1.62 V | Sink at 1.98 V | IBN_CSA at 1.62 V | IBN_CSA at 1.98 V |
|--------|----------------|----------------|-------------------|-------------------|
| tt | 5.032 uA | 5.051 uA | 5.031 uA | 5.052 uA |
| ss | 5.029 uA | 5.048 uA | 5.024 uA | 5.048 uA |
| ff | 5.035 uA | 5.054 uA | 5.036 uA | 5.058 uA |
| sf | 5.033 uA | 5.052 uA | 5.027 uA | 5.052 uA |
| fs | 5.031 uA | 5.050 uA | 5.033 uA | 5.054 uA |

Most of the 0.4 % supply dependence is the bench source's 10 MOhm, which changes IBIAS from 10.064 to 10.100 uA over the range.

VREF and VWELL are equal (the replicas are identical). The table gives VREF and the CSA input V(IN) from the operating point of the channel's noise bench with the W=8 L=0.95 finger (schematic). The decoupling was measured earlier from the node admittance at 1 to 10 MHz, with the W=20 L=1 replica, and the capacitors have not changed since.

| Corner | VREF | V(IN) minus VREF | Decoupling per node |
|--------|------|------------------|---------------------|
| tt, 27 C, 1.8 V | 0.7300 V | +1.1 mV | 23.5 pF |
| ss, 0 C, 1.62 V | 0.4935 V | +1.0 mV | 22.7 pF |
| ff, 70 C, 1.98 V | 0.9927 V | +1.3 mV | 24.2 pF |
| sf, 0 C, 1.62 V | 0.4630 V | +0.9 mV | 22.6 pF |
| fs, 70 C, 1.98 V | 1.0228 V | +1.5 mV | 24.2 pF |

Output current noise, from .noise with the bench source's 10 MOhm included (its share is 0.02 pA/sqrt(Hz)):

| Output | Corner | 10 kHz | 1 MHz |
|--------|--------|--------|-------|
| IB_DISC (any sink) | tt | 3.01 pA/sqrt(Hz) | 1.68 pA/sqrt(Hz) |
| IB_DISC | ss | 3.11 pA/sqrt(Hz) | 1.64 pA/sqrt(Hz) |
| IB_DISC | ff | 2.88 pA/sqrt(Hz) | 1.73 pA/sqrt(Hz) |
| IB_DISC | sf | 3.09 pA/sqrt(Hz) | 1.64 pA/sqrt(Hz) |
| IB_DISC | fs | 2.92 pA/sqrt(Hz) | 1.74 pA/sqrt(Hz) |
| IBN_CSA | tt | 3.15 pA/sqrt(Hz) | 1.85 pA/sqrt(Hz) |

Start-up was checked with a 10 us ramp of VDD from 0 V, IBIAS present from the start and PMOS diodes on the sinks. VREF is within 0.1 % of its final value 2.1 to 2.4 us after the end of the ramp at all five corners, and the outputs are at their DC values by 30 us.
