# Zero-crossing timing (zc)

The zc block gives each pulse that raised HIT one rising edge on TOUT, at the zero crossing of SHOUT less a low-pass copy of itself. The copy is SHOUT through R_l (res_high_po, 62 kOhm) onto C_l (MIM, 1.5 pF), which with the comparator's input capacitance gives a little over 100 ns. Their difference is a bipolar pulse whose zero falls about 100 ns after the peak of SHOUT. A PET scanner pairs events by that time, so what matters is how little it moves with the charge (walk) and with noise (jitter).

A preamplifier, always on, compares SHOUT with its copy. A decision stage and an arm comparator run only while HIT is high. A latch of a few transistors turns their outputs into TOUT. There is no standard-cell logic in the block.

## Operation

The preamplifier is a pfet_01v8_lvt pair of 480 um2 per device (W=96 L=5) with its wells on the tail, 4 uA of tail current and res_high_po_0p35 loads of about 230 kOhm (LOAD_S on the SHOUT side, LOAD_C on the copy side). Its gain is about 5.5 on a pulse and it lags SHOUT less its copy by about 37 ns (timing bench at tt). The pair sets the comparator's offset, about 0.7 mV sigma from the kit's mismatch figure for this area. The load resistors match to about 0.1 %, which adds less than 0.1 mV.

When HIT rises, two PMOS switches in the sources of the decision stage's 20 uA tail and of the arm comparator's 4 uA tail close. The decision stage is a W=16 L=1 lvt pair on the load nodes with an NMOS mirror. Its output DECIDE swings from VSS to about 1 V, and a 4 uA current-source inverter (SWING) turns that into a full swing. ZC is high while SHOUT stands above its copy. A 1 uA standby current keeps the decision stage's tail near its operating point, and the switch sits between VDD and the tail device, so that its own current limits the inrush (see ../notes/zc-switch-on.md). While HIT is low DECIDE is held at VSS.

The arm comparator is a matched W=5.4 L=1 pair whose NMOS mirror is 1.8 to 1, so ZA rises only once the load nodes stand about 20 mV apart, about 4 mV of SHOUT over its copy. Real pulses give 16 mV or more at the discriminator's firing point and 26 mV at 15 fC. A slow drift of SHOUT, as at start-up, gives less than 2 mV.

ZC and ZA reach the latch through gates enabled by HIT_LATE, a copy of HIT delayed by a res_high_po_0p35 and a gate capacitor (14.2 ns at tt and 12.4 ns at ff, scratch runs of a 50 fC pulse), so that the state the stages take while they start up never reaches the latch. The arm comparator's output overshoots for about 10 ns after its tail switches on, and at ff a shorter delay let that overshoot arm the latch through start-up. ZA is enabled by HIT_LATE_B, one inverter after HIT_LATE, because ZC_B stands high while HIT_LATE is low, and an ARM set ahead of HIT_LATE would set TOUT at once (see ../notes/zc-walk-isolated.md). The arm latch is set while HIT and ZA are high. The output latch is set while HIT and ARM are high and ZC is low, that is when ZC falls at the crossing after the peak. Both are cleared while HIT is low. A pulse whose HIT rises after its crossing never sees ZA high and gives no TOUT, and a second toggle of ZC while HIT is high gives no second edge.

A power-on hold keeps both latches clear until READY rises. READY comes from a small copy of the reference (lvt W=0.42 L=8, about 50 nA by its width ratio) charging an NMOS gate of W=10 L=10, about 1 pF. At tt READY rose 12 us after the start of the fixture's 10 us supply ramp (the timing bench's start-up case rerun with READY saved). SHOUT swings like a pulse while the supply ramps through 1.3 to 1.45 V, with HIT high, and without the hold TOUT rose there (see ../notes/zc-startup.md).

At idle the comparator cannot toggle, because ZC and ZA are gated by HIT_LATE and DECIDE and AOUT are held at VSS. The preamplifier itself has no positive feedback, so its noise only moves its load nodes by a few mV. The bench still prints, for each mismatch sample, the preamplifier's idle balance point against the noise of SHOUT less its copy (idle_margin_sigma, the offset over the input noise). It is well under one, so a comparator without the gate would chatter at idle in most samples, which is why the decision stages run only while HIT is high.

The block takes its bias from the discriminator's reference line (IB_DISC), through two RC filters (PB for the preamplifier, PF for the switched stages and the hold), so the bias block is unchanged.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| SHOUT | in | shaped pulse |
| HIT | in | the discriminator's output, arms the block and clears TOUT |
| TOUT | out | rises at the crossing of a pulse that raised HIT, falls with HIT; drives one sky130_fd_sc_hd__inv_1 |
| IB | bias | the discriminator's reference line, the gate of its 5 uA lvt diode |
| VDD, VSS | supply | |

## Current

At idle the block draws the preamplifier's 4 uA and the 1 uA standby of the decision stage. The channel's idle power is 646.5 uW at tt against the 650 uW limit (`signoff sim signoff/channel.toml power --corner tt --samples 0`, schematic blocks with the extracted core), from 637 uW before the block. While HIT is high the switched stages add about 30 uA. The timing bench prints the channel's mean power for a 40 kHz train of 100 fC pulses from the extra energy of its own 100 fC pulse.

## Walk

Walk is the TOUT time after the charge at 50 fC less that at 150 fC, and the bench splits it into three terms that add with their signs. The crossing term is the same difference of the zero crossings themselves. The offset term is the preamplifier's input offset (its idle output over its gain) crossed at a different time on each slope. The delay term is the rest, the comparator's own delay on each ramp.

The crossing term is set by the shape of SHOUT and by how the copy loads it. Stage B pulls SHOUT up with 40 uA, and a full-scale pulse already rises at the slew limit, so every uA drawn into the copy delays the 150 fC peak and its crossing. With C_l at 5 pF and R_l at 19 kOhm the copy drew up to 13 uA and the crossing term at tt was -9.3 ns. At 1.5 pF and 62 kOhm it is -2.2 ns. A smaller C_l leaves more of the copy's time constant to the pair's input capacitance, which changes as the pair steers (see ../notes/zc-copy-capacitance.md and ../notes/zc-walk-isolated.md).

## Results

All figures are from `signoff sim signoff/channel.toml timing --corner CORNER --samples 0` (schematic blocks, extracted core), with 5 nA of leakage and every charge run from the idle operating point.

| figure | tt | ss | ff |
|--------|----|----|----|
| walk, 50 to 150 fC (ns) | -0.68 | -0.14 | -2.11 |
| crossing term (ns) | -2.17 | -4.54 | -0.70 |
| offset term (ns) | 0.00 | 0.00 | 0.00 |
| delay term (ns) | 1.48 | 4.39 | -1.41 |
| crossing after the charge, 50 and 150 fC (ns) | 309.7, 311.9 | 328.2, 332.7 | 298.1, 298.8 |
| delay at 150 fC (ns) | 39.9 | 37.3 | 42.9 |
| preamplifier lag (ns) | 37.8 | 34.7 | 47.5 |
| noise of SHOUT less its copy (mV rms) | 0.293 | 0.290 | 0.290 |
| jitter at 100 fC (ns rms) | 0.258 | 0.250 | 0.282 |
| wrong TOUT edges | 0 | 0 | 0 |
| TOUT edges through start-up | 0 | 0 | 0 |
| preamplifier offset (mV) | 0.00 | 0.00 | 0.00 |
| TOUT after the charge at 100 fC (ns) | 348.6 | 365.5 | 338.9 |
| idle_margin_sigma | 0.004 | 0.010 | 0.002 |
| channel idle power (uW) | 646.5 | 578.2 | 715.9 |
| channel mean power, 40 kHz of 100 fC (uW) | 647.7 | 579.3 | 717.3 |

Walk is met at the three corners and jitter everywhere. The block was not rerun over mismatch with these values. The last 30-sample run (`signoff sim signoff/channel.toml timing --corner tt --samples 30 -j 2`) had C_l at 5 pF and its pulses 2.5 us apart, so that they piled up on the CSA output. It gave walk from -7.28 to 11.48 ns, 3 samples outside 8 ns, 0 to 2 wrong TOUT edges in 11 samples (7 of them one edge through start-up) and an offset sigma of 0.89 mV, above the 0.7 mV aimed for because the load resistors and the decision stage add to the pair's share. Those rows stay in signoff/pending until the 30-sample run is repeated.

With the timing path on, the rows it can disturb were rerun at one corner each with `signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0` (schematic blocks, extracted core), with C_l at 1.5 pF. The shaper's loop was run before ZA's gating changed, which does not touch SHOUT. They were not rerun over mismatch or at the crossings.

| row | corner | with the timing path | before (README) |
|-----|--------|----------------------|-----------------|
| shaper phase margin, worst loop (stage B) | ff | 64.4 deg | 65 deg |
| INL, 15 to 150 fC | ss | 0.52 % | 0.14 % |
| ENC at 14 pF | ff | 1131 e, of which zc 34 e | 1164 e |
| power | tt | 646.5 uW | 637 uW |
| hits, and at the supply and temperature ends | tt | 0 wrong hits | 0 |

## Delay window

The delay from the crossing to TOUT is about 40 ns at 150 fC, far outside the 4 to 8 ns aimed for. Almost all of it is the preamplifier's lag, its gain times its load resistance and output capacitance, which is the same for every slope and so adds no walk. A faster preamplifier needs more current than the 7 uA margin of the power row allows, or a smaller pair, which would raise the offset above 0.7 mV sigma. The delay's change from 50 to 150 fC, which is what walk sees, is the delay term in the table.

## Plot for the datasheet

The datasheet's timing figure shows SHOUT less its copy and TOUT against time from the charge, for 15, 50, 100 and 150 fC at tt, with the crossings marked. The data are in the timing bench's run folder, build/signoff/channel.sim.timing/spec/timing/tt/, one file a charge (timing_1.txt to timing_9.txt, each from its own idle point), in the columns time, v(shout), v(xdut.xzc.copy) and v(tout). The charges are listed in stimulus.txt of the same folder, whose arrivals are those of the runs laid end to end.
