# OTA

The ota is a two-stage Miller amplifier. A pfet_01v8_lvt input pair with its wells on the tail drives an NMOS current-mirror load, and an NMOS common-source second stage with a PMOS current-source load drives the output. A pfet_01v8_lvt diode takes the 5 uA reference from IB, and the tail and the output source mirror it through an RC low-pass (a res_high_po_0p35 of lrf um and a pfet_01v8_lvt gate capacitor of W=wcf L=10 to VDD, 0.5 MOhm and 1.6 pF at the defaults), so that the current noise of the bias line and of the diode stays out of the signal band (see ../notes/ota-bias-line-filter.md). A square MIM capacitor in series with a res_high_po nulling resistor compensates the amplifier from the first-stage output to OUT.

The + input (INP) is the gate on the second-stage side of the mirror, so OUT rises with INP. The input range covers VREF from 0.51 V (sf/0C/1.62V) to 1.08 V (fs/70C/1.98V). At the low end the pair keeps 0.4 V or more above the 0.71 to 0.73 V mirror diode and the tail source keeps 0.43 V. At the high end both keep 0.6 V. In the channel's operating point VREF now runs from 0.46 V (sf/0C/1.62V) to 1.02 V (fs/70C/1.98V), and of the corners and the crossings of X4 (../crossings.md) the pair's tightest case is not the lowest VREF but ff at 70 C and 1.62 V. There VREF is 0.63 V while the NMOS mirror diode sits at 0.79 V, so the stage A pair device on the diode side keeps 0.18 V, only 75 mV above its saturation voltage, and the stage B and follower pairs keep 94 to 123 mV above theirs (schematic operating point, 5 nA). The pairs stay saturated there, but their output conductance rises, stage B's DC loop gain falls from about 59 dB to 43 dB, and stage A's systematic offset grows. With stage A's mirror load at wlu=0.1, idle SHOUT sat 14.5 mV above VBL at that crossing against 8 to 9.5 mV everywhere else, and one of 30 mismatch samples fired on 3 fC. Stage A now uses wlu=0.2, which gives 8.7 mV there and no wrong hit over the 30 samples (see ../notes/ota-pair-headroom-low-supply.md). At fs, 70 C, 1.62 V, which X4 does not run, stage B's pair leaves saturation.

## Ports

| Port | Function |
|------|----------|
| INP | non-inverting input |
| INN | inverting input |
| OUT | output |
| IB | 5 uA sunk by the bias block, gate and drain of the PMOS reference, 0.76 to 1.48 V over the corners |
| VDD, VSS | supply |

## Parameters

Currents are in uA and lengths in um. Widths follow from the currents, because mult= on a kit device does not multiply the current (see ../notes/ota-mult.md).

| Parameter | Sets | Stage A | Stage B | VBL buffer |
|-----------|------|---------|---------|------------|
| itail | tail current | 20 | 20 | 2.5 |
| iout | second-stage current | 5 | 40 | 5 |
| wp, lp | input pair W and L | 140, 2 | 120, 4 | 80, 4 |
| lload | mirror load L | 10 | 10 | 6 |
| wlu | mirror load W/L per uA | 0.2 | 0.1 | 0.2 |
| wlo | second-stage W/L per uA, 0 for wlu | 1 (W=10 L=2) | 0 | 0 |
| wcc | side of the square Cc | 40 (3.2 pF) | 37 (2.7 pF) | 30 (1.8 pF) |
| lrz | length of the nulling resistor | 140 (46 kOhm) | 8 (2.9 kOhm) | 250 (82 kOhm) |
| lrf, wcf | bias-line filter | 500, 20 | 500, 20 | 500, 20 |
| supply current | with the reference | 30 | 65 | 12.5 |

A second stage sized apart from the mirror (wlo > 0) leaves the first-stage output at a different voltage from the mirror diode, which costs a systematic input offset: 1.7 mV for stage A at tt. Stage A takes it for the lower saturation voltage of its output NMOS (see shaper.md).

## Performance at tt

These figures are for the first sizing (stage A 10/10 uA, L=4 pair; stage B 2.5/17.5 uA; buffer 2.5/15 uA, wlu 0.2) and were not measured again for the present one.

| Figure | Stage A | Stage B | VBL buffer |
|--------|---------|---------|------------|
| DC gain | 83 dB | 83 dB | 83 dB |
| unity-gain frequency, 1 pF, open loop | 24 MHz | 8.8 MHz | 2.4 MHz |
| input noise at 1 MHz | 32 nV/rtHz | 49 nV/rtHz | 56 nV/rtHz |
| offset sigma, 40 mismatch samples | 0.83 mV | 0.84 mV | 1.19 mV |
| systematic offset | 0.19 mV | 0.00 mV | -0.05 mV |

The offset figures are from followers with MC_MM_SWITCH=1 at tt and seeds 1 to 40. The shaper offsets reach SHOUT multiplied by 3.7 (stage A) and 4.7 (stage B). A shaper Monte Carlo with seeds 1 to 20 gave a SHOUT baseline of -1.4 mV mean and 5.5 mV sigma from VREF.

## VBL buffer

The VBL instance is a unity-gain follower of VREF (INP on VREF, INN and OUT on VBL). Its pin drives a high-impedance threshold input: at least 1 MOhm to either rail and 2 to 5 pF. It runs 2.5 uA in the tail and 5 uA in the output source (12.5 uA with the reference), with a 82 kOhm nulling resistor. The loop phase margin, measured in the whole channel with the Tian double injection at the INN pin, is 63 degrees or more for 5 pF alone, 5 pF with 1 MOhm to VSS, 5 pF with 1 MOhm to VDD, and 2 pF alone, at tt, ss and ff (lowest 63.5 degrees, ff with 1 MOhm to VSS). See ../notes/ota-vbl-load.md.
