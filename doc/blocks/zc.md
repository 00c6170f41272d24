# Zero-crossing timing (zc)

The zc block gives each pulse that raised HIT one rising edge on TOUT, at the zero crossing of SHOUT less a low-pass copy of itself. The copy is SHOUT through R_l (res_high_po, 19 kOhm) onto C_l (MIM, 5 pF), about 100 ns with the comparator's input. Their difference is a bipolar pulse whose zero falls about 90 ns after the peak of SHOUT. A PET scanner pairs events by that time, so what matters is how little it moves with the charge (walk) and with noise (jitter).

A preamplifier, always on, compares SHOUT with its copy. A decision stage and an arm comparator run only while HIT is high. A latch of a few transistors turns their outputs into TOUT. There is no standard-cell logic in the block.

## Operation

The preamplifier is a pfet_01v8_lvt pair of 480 um2 per device (W=96 L=5) with its wells on the tail, 4 uA of tail current and res_high_po_0p35 loads of about 230 kOhm (LOAD_S on the SHOUT side, LOAD_C on the copy side). Its gain is about 5.5 on a pulse and it lags SHOUT less its copy by about 37 ns (timing bench at tt). The pair sets the comparator's offset, about 0.7 mV sigma from the kit's mismatch figure for this area. The load resistors match to about 0.1 %, which adds less than 0.1 mV.

When HIT rises, two PMOS switches in the sources of the decision stage's 20 uA tail and of the arm comparator's 4 uA tail close. The decision stage is a W=16 L=1 lvt pair on the load nodes with an NMOS mirror. Its output DECIDE swings from VSS to about 1 V, and a 4 uA current-source inverter (SWING) turns that into a full swing. ZC is high while SHOUT stands above its copy. A 1 uA standby current keeps the decision stage's tail near its operating point, and the switch sits between VDD and the tail device, so that its own current limits the inrush (see ../notes/zc-switch-on.md). While HIT is low DECIDE is held at VSS.

The arm comparator is a matched W=5.4 L=1 pair whose NMOS mirror is 1.8 to 1, so ZA rises only once the load nodes stand about 20 mV apart, about 4 mV of SHOUT over its copy. Real pulses give 16 mV or more at the discriminator's firing point and 26 mV at 15 fC. A slow drift of SHOUT, as at start-up, gives less than 2 mV.

ZC and ZA reach the latch through NOR gates enabled by HIT_LATE, a copy of HIT delayed about 7 ns by a res_high_po_0p35 and a gate capacitor, so that the state the stages take while they start up never reaches the latch. The arm latch is set while HIT and ZA are high. The output latch is set while HIT and ARM are high and ZC is low, that is when ZC falls at the crossing after the peak. Both are cleared while HIT is low. A pulse whose HIT rises after its crossing never sees ZA high and gives no TOUT, and a second toggle of ZC while HIT is high gives no second edge.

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

The crossing term is mostly the channel's own, but the comparator's input capacitance changes as the pair steers, and with a small C_l it moved the crossing by several ns (see ../notes/zc-copy-capacitance.md). C_l is therefore 5 pF.

## Results

All figures are from `signoff sim signoff/channel.toml timing --corner CORNER --samples 0` (schematic blocks, extracted core), with 5 nA of leakage.

| figure | tt | ss | ff | 30 samples at tt |
|--------|----|----|----|------------------|
| walk, 50 to 150 fC (ns) | 0.78 | -5.92 | 6.40 | -7.28 to 11.48, 3 outside 8 ns |
| crossing term (ns) | -0.63 | -9.36 | 7.21 | -8.06 to 10.78 |
| offset term (ns) | 0.00 | 0.01 | 0.00 | -3.11 to 1.95 |
| delay term (ns) | 1.41 | 3.43 | -0.81 | -0.96 to 3.81 |
| delay at 150 fC (ns) | 39.0 | 37.2 | 41.7 | 37.7 to 40.7 |
| preamplifier lag (ns) | 35.8 | 31.5 | 49.0 | 29.7 to 43.8 |
| noise of SHOUT less its copy (mV rms) | 0.326 | 0.320 | 0.324 | 0.318 to 0.332 |
| jitter at 100 fC (ns rms) | 0.234 | 0.234 | 0.249 | 0.230 to 0.241 |
| wrong TOUT edges | 0 | 0 | 0 | 0 to 2, in 11 samples |
| TOUT edges through start-up | 0 | 0 | 0 | 0 to 1, in 7 samples |
| preamplifier offset (mV) | 0.00 | -0.01 | 0.00 | -1.56 to 2.47, sigma 0.89 |
| TOUT after the charge at 100 fC (ns) | 344.2 | 361.4 | 334.8 | 341.1 to 349.0, sigma 1.94 |
| idle_margin_sigma | 0.008 | 0.034 | 0.006 | 0.002 to 7.7 |
| channel idle power (uW) | 646.5 | 578.3 | 715.9 | |
| channel mean power, 40 kHz of 100 fC (uW) | 647.6 | 579.2 | 717.1 | |

The samples come from `signoff sim signoff/channel.toml timing --corner tt --samples 30 -j 2`, read from each sample's post.log. Walk is met at the three corners and jitter everywhere. Over mismatch the crossing term alone spreads by 19 ns: the 150 fC crossing moves from 296 to 316 ns after the charge between samples, where the 100 fC crossing moves 6 ns, so a full-scale pulse meets some mismatch-dependent limit in the shaper or in the comparator's input. That is not understood yet and is listed in signoff/pending with the wrong edges over mismatch, seven of them through start-up, where the power-on hold releases before SHOUT's last drift over VTH in those samples. The offset's sigma of 0.89 mV is above the 0.7 mV aimed for, because the load resistors and the decision stage add to the pair's share.

With the timing path on, the rows it can disturb were rerun at one corner each with `signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0` (schematic blocks, extracted core). They were not rerun over mismatch or at the crossings.

| row | corner | with the timing path | before (README) |
|-----|--------|----------------------|-----------------|
| shaper phase margin, worst loop (stage B) | ff | 63.7 deg | 65 deg |
| INL, 15 to 150 fC | ss | 0.73 % | 0.14 % |
| ENC at 14 pF | ff | 1109 e, of which zc 39 e | 1164 e |
| power | tt | 646.5 uW | 637 uW |
| hits, and at the supply and temperature ends | tt, ff | 0 wrong hits | 0 |

## Delay window

The delay from the crossing to TOUT is about 40 ns at 150 fC, far outside the 4 to 8 ns aimed for. Almost all of it is the preamplifier's lag, its gain times its load resistance and output capacitance, which is the same for every slope and so adds no walk. A faster preamplifier needs more current than the 7 uA margin of the power row allows, or a smaller pair, which would raise the offset above 0.7 mV sigma. The delay's change from 50 to 150 fC, which is what walk sees, is the delay term in the table.

## Plot for the datasheet

The datasheet's timing figure shows SHOUT less its copy and TOUT against time from the charge, for 15, 50, 100 and 150 fC at tt, with the crossings marked. The data are in the timing bench's run folder, build/signoff/channel.sim.timing/spec/timing/tt/timing.txt, in the columns time, v(shout), v(xdut.xzc.copy) and v(tout), with the arrivals and charges in stimulus.txt of the same folder.
