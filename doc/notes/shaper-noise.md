# Shaper noise

The channel noise bench (`signoff sim signoff/channel.toml noise`, .noise at SHOUT from 10 Hz to 1 GHz, 14 pF detector, schematic) gave 1677 e rms at tt with the first shaper, 1330 e of it from the shaper and 432 e from the bias block. The shaper and bias shares are now 531 e and 42 e, and the total is 1045 e at tt (table below). Per-device spectra come from ngspice's noise1 plot, integrated in decades (a scratch copy of the bench deck).

## What the noise was

- The shaper's noise is only low-pass filtered on its way to SHOUT. Nearly all of it lay between 1 and 10 MHz, and 500 e lay above 10 MHz, where only the output node of stage B limits it.
- The bias share was not VREF. The VREF replica and its mirror gave 41 e. The rest was the current noise of the IB_SB and IB_SA sinks (360 e and 180 e) and of the reference diode of each ota, carried by the tail and output sources into the output node above the loop crossover. See ota-bias-line-filter.md.
- The nulling resistors added 1/f-free thermal noise at the output in proportion to gm5 Rz: stage B's 33 kOhm against 1/gm5 of about 4 kOhm put about four times kT/C of the output node into SHOUT.
- More tail current alone made it worse: stage B at 10 uA tail with its old Cc crossed over twice as high, and the wider noise band cost more than the lower input noise gained (1330 e to 1640 e).

## What changed

| Change | Why |
|--------|-----|
| RC low-pass (0.5 MOhm, 1.6 pF) between the ota reference diode and its tail and output sources | removes the bias-line and diode noise above 200 kHz (bias share 432 to 81 e on its own) |
| R_a 29 to 51 kOhm, C_a 1.5 to 0.55 pF; R_b 110 to 63 kOhm | SA swings 0.29 V instead of 0.16 V at 150 fC, so stage B's noise and the R_in and R_b noise count for less; C_a no longer adds to the noise gain of stage A |
| stage B: 20 uA tail, Cc 2.7 pF, Rz 2.9 kOhm, 40 uA output | lower input noise at the same 2.2 MHz loop crossover; Rz near 1/gm5; the output current covers the rising edge into Cc, C_b, XCO and the load |
| stage A: 20 uA tail, pair L=4 to L=2, Cc 3.2 pF | lower input noise and half the pair capacitance on Y |
| mirror loads at W/L 0.1 per uA (was 0.2) in both stages | the NMOS loads gave more noise than the pairs |
| 1.8 pF MIM from SHOUT to VSS inside the shaper | halves the bandwidth, and so the kT/C-like noise, of stage B's output stage |
| VREF through 1 MOhm into its 23 pF (bias block) | the replica's noise is cut off near 7 kHz; the resistor's own kT/C is left, 23 e |

Every variant was retuned to 200 to 203 ns peaking at 150 fC before comparing, since a slower pulse is always quieter. An output RC filter after stage B (10 to 30 kOhm into the 1 pF load) and a larger R_a were tried and dropped: the first only moved noise from the shaper to the CSA once the peaking was retuned, and the second leaves the stage A output device in triode at sf.

## Result

Noise bench, enc in e rms, schematic. Before is the first netlist with this bench (csa as it was then, in both columns).

| Share | tt before | tt after | ss before | ss after | ff before | ff after |
|-------|-----------|----------|-----------|----------|-----------|----------|
| enc_e | 1677 | 1045 | 1451 | 917 | 2035 | 1242 |
| shaper | 1330 | 531 | 1149 | 454 | 1622 | 658 |
| csa | 908 | 887 | 780 | 783 | 1095 | 1039 |
| bias | 432 | 42 | 386 | 37 | 524 | 52 |
| feedback | 126 | 122 | 118 | 114 | 137 | 136 |
| detector | 86 | 77 | 86 | 75 | 88 | 82 |
| disc | 71 | 27 | 66 | 22 | 78 | 35 |
| blbuf | 48 | 13 | 47 | 11 | 50 | 15 |
| rbias | 29 | 28 | 23 | 23 | 36 | 35 |

Inside the shaper at tt: stage B devices 347 e, stage A devices 282 e, resistors 269 e (R_a 176, R_in 166, R_b 117).

ff still misses 1200 e: the csa alone gives 1039 e there, which leaves about 540 e for everything else, and the shaper gives 658 e. The shaper's share is about 24 % higher at ff than at tt because the gain falls 8 % with the low resistor corner and the devices run at 70 C.
