# Zero-crossing timing (zc)

The zc block gives each pulse that raised HIT one rising edge on TOUT, at the zero crossing of SHOUT less a low-pass copy of itself. The copy is SHOUT through R_l (res_high_po, 93 kOhm) onto C_l (MIM, 1.0 pF), which with the comparator's input capacitance gives a little over 100 ns. Their difference is a bipolar pulse whose zero falls about 100 ns after the peak of SHOUT. A PET scanner pairs events by that time, so what matters is how little it moves with the charge (walk) and with noise (jitter).

A preamplifier, always on, compares SHOUT with its copy. A decision stage and an arm comparator run only while HIT is high. A latch of a few transistors turns their outputs into TOUT. There is no standard-cell logic in the block.

## Operation

The preamplifier is a pfet_01v8_lvt pair of 480 um2 per device (W=96 L=5) with its wells on the tail, 4 uA of tail current and res_high_po_0p35 loads of about 230 kOhm (LOAD_S on the SHOUT side, LOAD_C on the copy side). Its gain is about 5.5 on a pulse and it lags SHOUT less its copy by about 37 ns (timing bench at tt). The pair sets the comparator's offset, about 0.7 mV sigma from the kit's mismatch figure for this area. The load resistors match to about 0.1 %, which adds less than 0.1 mV.

When HIT rises, two PMOS switches in the sources of the decision stage's 20 uA tail and of the arm comparator's 4 uA tail close. The decision stage is a W=16 L=1 lvt pair on the load nodes with an NMOS mirror. Its output DECIDE swings from VSS to about 1 V, and a 4 uA current-source inverter (SWING) turns that into a full swing. ZC is high while SHOUT stands above its copy. A 1 uA standby current keeps the decision stage's tail near its operating point, and the switch sits between VDD and the tail device, so that its own current limits the inrush (see ../notes/zc-switch-on.md). While HIT is low DECIDE is held at VSS. The tail switches and the two reset devices of DECIDE and AOUT take SLOW_B, an inverted HIT whose weak pull-up makes it rise over a few hundred ns, while its wide pull-down switches the stages on at once. Switched off hard, the 24 uA kicked SHOUT about 3 mV down as HIT fell, which doubled the undershoot after 150 fC at ss (0.96 % against 0.45 %, see ../notes/zc-shout-load.md).

The arm comparator is a matched W=5.4 L=1 pair whose NMOS mirror is 1.8 to 1, so ZA rises only once the load nodes stand about 20 mV apart, about 4 mV of SHOUT over its copy. Real pulses give 16 mV or more at the discriminator's firing point and 26 mV at 15 fC. A slow drift of SHOUT, as at start-up, gives less than 2 mV.

ZC and ZA reach the latch through gates enabled by HIT_LATE, a copy of HIT delayed by a res_high_po_0p35 and a gate capacitor (14.2 ns at tt and 12.4 ns at ff, scratch runs of a 50 fC pulse), so that the state the stages take while they start up never reaches the latch. The arm comparator's output overshoots for about 10 ns after its tail switches on, and at ff a shorter delay let that overshoot arm the latch through start-up. ZA is enabled by HIT_LATE_B, one inverter after HIT_LATE, because ZC_B stands high while HIT_LATE is low, and an ARM set ahead of HIT_LATE would set TOUT at once (see ../notes/zc-walk-isolated.md). The arm latch is set while HIT and ZA are high. The output latch is set while HIT and ARM are high and ZC is low, that is when ZC falls at the crossing after the peak. Both are cleared while HIT is low. A pulse whose HIT rises after its crossing never sees ZA high and gives no TOUT, and a second toggle of ZC while HIT is high gives no second edge.

A power-on hold keeps both latches clear until READY rises, after the channel has settled. READY comes from a copy of the reference through 28 lvt devices of W=0.42 L=8 in series, about 4 nA, charging an NMOS gate of W=20 L=20 (3.4 pF). A weak PMOS then pulls the charged node to VDD, so the slow ramp crosses the inverter once and the hold draws nothing at idle. READY rises 797, 782 and 787 us after the start of the fixture's 10 us supply ramp at tt, ss and ff, and 673 to 1004 us over 30 mismatch samples at tt, while SHOUT settles within 1 mV in 165 to 233 us (the timing bench's start-up case, which runs 1.2 ms; `signoff sim signoff/channel.toml timing` on f296b47, extracted core). Until then SHOUT swings like a pulse while the supply ramps through 1.3 to 1.45 V, and drifts over VTH with HIT high, and each of these would give a TOUT edge (see ../notes/zc-startup.md). TOUT is therefore not available for about 0.8 ms after power-up.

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

The crossing term is set by the shape of SHOUT and by how the copy loads it. Stage B pulls SHOUT up with 40 uA, and a full-scale pulse already rises near the slew limit, so every uA drawn into the copy delays the 150 fC peak and its crossing. With C_l at 5 pF and R_l at 19 kOhm the copy drew up to 13 uA, the crossing term at tt was -9.3 ns and the 150 fC pulse peaked 232 ns after the charge, outside the 190 to 210 ns of the peaking row. The copy is now 1 pF on 93 kOhm, and stage B's output capacitor went from 1.8 to 1.2 pF to hold the peaking time. A smaller C_l leaves more of the copy's time constant to the pair's input capacitance, which changes as the pair steers (see ../notes/zc-copy-capacitance.md, ../notes/zc-walk-isolated.md and ../notes/zc-shout-load.md).

## Results

The figures below come from the timing bench in the sign-off of a clean clone of d1a7f30 (run S4 of the datasheet, schematic blocks with their estimated wire loads, extracted core), with 5 nA of leakage and every charge run from the idle operating point.

| figure | tt | ss | ff |
|--------|----|----|----|
| walk, 50 to 150 fC (ns) | 2.96 | 3.12 | 0.91 |
| crossing term (ns) | 0.01 | -3.07 | 1.31 |
| offset term (ns) | 0.00 | 0.00 | 0.00 |
| delay term (ns) | 2.95 | 6.19 | -0.41 |
| delay at 150 fC (ns) | 43.3 | 40.4 | 47.0 |
| noise of SHOUT less its copy (mV rms) | 0.280 | 0.281 | 0.273 |
| jitter at 100 fC (ns rms) | 0.28 | 0.27 | 0.31 |
| wrong TOUT edges | 0 | 0 | 0 |
| TOUT edges through start-up | 0 | 0 | 0 |
| READY after the start of the ramp (us) | 797 | 783 | 788 |
| TOUT after the charge at 100 fC (ns) | 353.7 | 369.5 | 345.4 |
| channel idle power (uW) | 646.1 | 577.8 | 715.5 |
| channel mean power, 40 kHz of 100 fC (uW) | 647.5 | 579.1 | 717.2 |

Walk is met at the three corners, jitter everywhere, and no TOUT edge is wrong at any corner. Over 30 mismatch samples at tt (same run) walk spans -2.4 to 8.6 ns with one sample outside 8 ns, four samples give one wrong TOUT edge each and none gives an edge through start-up, the offset has 0.81 mV sigma and TOUT at 100 fC spreads by 2.2 ns sigma. The late edges at the discriminator's firing point are described in ../notes/zc-firing-point.md. The rows over mismatch are listed in signoff/pending.

The rows that the timing path can disturb hold in the same sign-off: peaking 202.6 ns at tt, undershoot after 150 fC 0.41, 0.47 and 0.23 % at tt, ss and ff, INL 0.28 to 0.70 %, ENC 1153 e at ff (of which zc 36 e), the shaper's worst phase margin 66.1 deg at ff, power 646.1 uW at tt, and no wrong hit in any hits row.

## Delay window

The delay from the crossing to TOUT is about 43 ns at 150 fC, far outside the 4 to 8 ns aimed for. Almost all of it is the preamplifier's lag, its gain times its load resistance and output capacitance, which is the same for every slope and so adds no walk. A faster preamplifier needs more current than the 7 uA margin of the power row allows, or a smaller pair, which would raise the offset above 0.7 mV sigma. The delay's change from 50 to 150 fC, which is what walk sees, is the delay term in the table.

## Plot for the datasheet

The datasheet's timing figure shows SHOUT less its copy and TOUT against time from the charge, for 15, 50, 100 and 150 fC at tt, with the crossings marked. The data are in the timing bench's run folder, build/signoff/channel.sim.timing/spec/timing/tt/, one file a charge (timing_1.txt to timing_9.txt, each from its own idle point), in the columns time, v(shout), v(xdut.xzc.copy) and v(tout). The charges are listed in stimulus.txt of the same folder, whose arrivals are those of the runs laid end to end.
