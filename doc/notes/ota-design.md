# OTA

The ota is a two-stage Miller amplifier. A pfet_01v8_lvt input pair with its wells on the tail drives an NMOS current-mirror load, and an NMOS common-source second stage with a PMOS current-source load drives the output. A pfet_01v8_lvt diode takes the 5 uA reference from IB, and the tail and the output source mirror it. A square MIM capacitor in series with a res_high_po nulling resistor compensates the amplifier from the first-stage output to OUT.

The + input (INP) is the gate on the second-stage side of the mirror, so OUT rises with INP. The input range covers VREF from 0.51 V (sf/0C/1.62V) to 1.08 V (fs/70C/1.98V). At the low end the pair keeps 0.4 V or more above the 0.71 to 0.73 V mirror diode and the tail source keeps 0.43 V. At the high end both keep 0.6 V.

## Ports

| Port | Function |
|------|----------|
| INP | non-inverting input |
| INN | inverting input |
| OUT | output |
| IB | 5 uA sunk by the bias block, gate and drain of the PMOS reference, 0.76 to 1.48 V over the corners |
| VDD, VSS | supply |

## Parameters

Currents are in uA and lengths in um. Widths follow from the currents, because mult= on a kit device does not multiply the current (see ota-mult.md).

| Parameter | Sets | Stage A | Stage B | VBL buffer (default) |
|-----------|------|---------|---------|----------------------|
| itail | tail current | 10 | 2.5 | 2.5 |
| iout | second-stage current | 10 | 17.5 | 15 |
| wp, lp | input pair W and L | 140, 4 | 120, 4 | 80, 4 |
| lload | mirror load L (W/L 0.2 per uA) | 10 | 10 | 6 |
| wcc | side of the square Cc | 22 (0.97 pF) | 12 (0.29 pF) | 30 (1.8 pF) |
| lrz | length of the nulling resistor | 200 (65 kOhm) | 100 (33 kOhm) | 100 (33 kOhm) |
| supply current | with the reference | 25 | 25 | 22.5 |

## Performance at tt

| Figure | Stage A | Stage B | VBL buffer |
|--------|---------|---------|------------|
| DC gain | 83 dB | 83 dB | 83 dB |
| unity-gain frequency, 1 pF, open loop | 24 MHz | 8.8 MHz | 2.4 MHz |
| input noise at 1 MHz | 32 nV/rtHz | 49 nV/rtHz | 56 nV/rtHz |
| offset sigma, 40 mismatch samples | 0.83 mV | 0.84 mV | 1.19 mV |
| systematic offset | 0.19 mV | 0.00 mV | -0.05 mV |

The offset figures are from followers with MC_MM_SWITCH=1 at tt and seeds 1 to 40. The shaper offsets reach SHOUT multiplied by 3.7 (stage A) and 4.7 (stage B). A shaper Monte Carlo with seeds 1 to 20 gave a SHOUT baseline of -1.4 mV mean and 5.5 mV sigma from VREF.

## VBL buffer

The VBL instance is a unity-gain follower of VREF (INP on VREF, INN and OUT on VBL). It drives up to 5 pF with 100 kOhm to VSS or VDD. Its 15 uA output source is sized for the load to VSS (see ota-vbl-load.md). The loop phase margin, measured with the Tian double injection at the INN pin, is 64 degrees or more for 5 pF with 100 kOhm to VSS, to VDD, or no resistor, at tt, ss, ff, sf and fs.
