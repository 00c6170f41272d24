# csa and core

The csa is a single-ended folded cascode with a PMOS input. M1 (64 pfet_01v8 W=8 L=0.95) takes 160 uA from VDD with its gate on IN, and a degenerated NMOS sink of 190 uA folds its drain current into an output branch of 28 uA (NMOS cascode, PMOS cascode, PMOS load). The core adds the 0.3 pF MIM feedback capacitor Cf, the feedback unit Mf, and the pole-zero network of eight Cf units (Cpz) and eight rf_units (Mpz) from OUT to Y. Because IN and Y both sit at VREF, every Mpz sees the same voltage as Mf, so the current into Y is eight times the current through the feedback at every instant, in the linear region and in saturation alike.

## Amplifier

The DC level of IN is set by M1 alone. The sink and load currents are fixed by the references, so M1 carries their difference and IN settles at VDD minus VSG of M1 at 2.5 uA per unit, which is what the VREF replica in the bias block reproduces. The finger is sized for VSG. It must be at least 0.95 V at fs, 70 C, 1.98 V so that OUT can rise 0.62 V above VREF with the load and PMOS cascode saturated, and at most 1.16 V at sf, 0 C, 1.62 V so that VREF stays above 0.46 V for shaper stage A. VSG at sf is about 0.20 V above VSG at fs for every finger in this range, so the window is narrow (see ../notes/csa-input-vsg.md). Two more copies of the same finger (XMREF in rbias) hold the rbias units at VREF, and they must follow any change of the M1 finger.

| Device | Current (tt) | Note |
|--------|--------------|------|
| XM1 | 160 uA | gm 2.38 mS, gm/ID 15 |
| XMSK | 189 uA | 38 units W=8 L=2 over 750 Ohm, gm 0.93 mS after degeneration (0.39 of M1) |
| XMPL | 28 uA | 6 units W=20 L=1, gm 0.43 mS (0.18 of M1) |
| XMNC, XMPC | 28 uA | cascodes in weak inversion, XMPC three units W=20 L=0.5 |
| XMNR, XMPR | 5 uA each | diode references on IBN and IBP |
| XMCN1/2, XMCP1/2 | 2.5 uA each | cascode gate diodes |

A 1.4 pF MIM capacitor from OUT to VSS sets the closed-loop rise near 100 ns with the 2.4 pF pole-zero network on OUT. The rise is one of the three shaping poles.

## Bias lines

The sink and load references are mirrored up by 38 and 6, so their noise is filtered before it reaches the gates: 2 MOhm poly with 45 pF of NMOS capacitance on the sink gate (VBN) and 2 MOhm with 22 pF of PMOS capacitance on the load gate (VBP). The cascode gates are filtered too (1 MOhm with 11 pF each), because the fold node carries the drain capacitance of M1 and a cascode passes its gate noise into it. With all four filters the bias and reference lines add 49 e rms to the CSA noise (see ../notes/csa-bias-line-noise.md). The MOS capacitors take about 12800 um2, half of it on VBN.

## Core

The core is drawn, and its layout, extraction and wiring figures are described in core.md. The references, the gate filters and the cascode gate bias of this section are in cells/csa_bias.spice, which stays schematic, and cells/csa.spice holds only the devices of the drawn core. The p-well to deep n-well junction is entered in cells/frontend.spice on the perimeter term only (see ../notes/csa-well-diode.md).

## Ports

| Cell | Port | Function |
|------|------|----------|
| csa | IN | gate of M1, VREF at rest |
| csa | OUT | output, VREF plus the leakage drop at rest, rises with signal |
| csa | IBN | 5 uA sourced in by the bias block, NMOS diode at 0.82 V (tt) |
| csa | IBP | 5 uA sunk by the bias block, PMOS diode at VDD - 1.06 V (tt) |
| core | Y | pole-zero output, held at VREF by shaper stage A |
| core | VG, VWELL | rf_unit gate and p-well |

Supply current at tt (operating point with OUT at VREF): 198.9 uA into the csa VDD pin plus the 5 uA IBN reference.

## Results

Schematic simulations in the scratch bench: 14 pF detector, 150 fC in 2 ns drawn from IN, Y held at VREF by an ideal source, VG from rbias, VREF and VWELL from W=8 L=0.95 replicas at 2.5 uA, 5 nA leakage. Rise is measured on OUT.

| Corner | VSG M1 (V) | VREF (V) | Step (mV) | 10-90 % rise (ns) | Single-pole tau (ns) | Phase margin (deg) |
|--------|-----------|----------|-----------|--------------------|----------------------|--------------------|
| tt, 27 C, 1.8 V | 1.069 | 0.730 | 491 | 216 | 98 | 91 |
| ss, 0 C, 1.62 V | 1.126 | 0.494 | 436 | 204 | 93 | 91 |
| ff, 70 C, 1.98 V | 0.986 | 0.993 | 554 | 231 | 105 | 92 |

The charge into Y within 5 us of the pulse is 1.190 pC at tt against 8 x 150 fC = 1.2 pC (99.2 %), and 2 us after the pulse the current into Y is 0.8 nA against a 10 uA peak, so there is no 2 us tail. With 5 nA of leakage the DC current into Y rises by 40.0 nA, exactly eight times the leakage. The output baseline moves up by 55 mV with 5 nA (tt), 79 mV at ss.

The phase margin is taken with the loop opened at the csa output pin (series voltage and shunt current injection, Middlebrook's method, checked against a hand-solved loop), with Cf, Mf, the pole-zero network held at VREF and the 14 pF detector in place. The unity-gain frequency is 1.5 MHz at tt and the gain margin is 52 dB. At the crossings the margin is 92 degrees (sf, 0 C, 1.62 V and fs, 70 C, 1.98 V).

In the channel noise bench (14 pF, the channel's own shaper) the csa devices contribute 823 e rms at tt, 714 e at ss and 987 e at ff, and the feedback network (Cf, Mf, Cpz, Mpz) 122, 114 and 133 e. At tt M1 gives 618 e, the fold sink with its degeneration 477 e and the load 255 e. The CSA side therefore still exceeds the 800 e it is allowed at ff (see ../notes/csa-fold-sink-noise.md).

Swing at the crossings, with IN set so that OUT sits 0.62 V above VREF (open loop):

| Corner | VSG M1 (V) | OUT - VREF (V) | Load VSD / VDSAT (V) | PMOS cascode VSD / VDSAT (V) | Sink VDS / VDSAT at rest (V) |
|--------|-----------|----------------|----------------------|------------------------------|------------------------------|
| fs, 70 C, 1.98 V | 0.956 | 0.620 | 0.171 / 0.102 | 0.166 / 0.106 | 0.254 / 0.118 |
| sf, 0 C, 1.62 V | 1.156 | 0.620 | 0.133 / 0.088 | 0.404 / 0.091 | 0.171 / 0.096 |

At rest (OUT at VREF) the NMOS cascode keeps 76 mV over its VDSAT at sf and 65 mV at ss, and the sink 74 mV and 95 mV. VREF is 0.463 V at sf, 0 C, 1.62 V.

A diode-connected PMOS (XMH) from OUT to IN helps the start-up. After the supply ramp IN is left near 0.46 VDD through the gate capacitance of M1 while OUT sits at VDD, and Mf alone needs some 300 us to pull IN up to VREF. XMH conducts only while OUT is more than a PMOS threshold above IN, which a signal never reaches. With it, the shaper output of the full channel (channel fixture, 5 nA leakage) is within 1 mV of its final level 218 us after the end of the ramp at tt and 239 us at ss. It changes the full-scale shaped peak by less than 0.03 % at fs and ff, 70 C (see ../notes/csa-startup.md).

In the full channel at tt (all cells as they stand, scratch copy of the fixture), a 150 fC pulse with 5 nA leakage gives a 488 mV shaped peak 202 ns after the charge starts, with 0.034 % undershoot, and the shaped output is back within 0.01 % of the peak 2 us after the peak.
