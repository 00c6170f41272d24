# Discriminator

The discriminator compares the shaper output SHOUT (INP) with the user threshold VTH (INN) and drives HIT high while SHOUT is above VTH. It is a continuous-time comparator with three stages: a pfet_01v8_lvt input pair with diode plus cross-coupled NMOS loads, a current-mirror gain stage, and one inverter.

The 5 uA reference current is sunk out of IB by the bias block. IB is the drain and gate of the lvt diode XREF, and XTAIL mirrors it 1.5 times into the pair. The pair runs in moderate inversion (gm/ID 16 at 3.7 uA per side) in its own well tied to TAIL, so the tail keeps 0.40 to 0.55 V across the three corners where it needs about 0.2 V. The low input end is set by ss, where VREF is 0.54 V. The loads then sit at 0.8 V at balance and at most 1.08 V on the conducting side, which keeps the pair saturated.

Hysteresis comes from the width ratio of the cross-coupled devices (XXA, XXB) to the diodes (XLA, XLB). At a ratio of 1.047 the total hysteresis is 4.8 mV at tt. One step of 0.005 in the ratio moves it by about 0.5 mV. The ratio cannot be raised much with this input pair, because the pair's gm/ID already limits how much current imbalance 2.5 mV can produce.

The gain stage mirrors both load currents at a third of their value. XGA feeds the PMOS diode XPC, XPD mirrors it onto D, and XGB pulls D low. At rest INP is below INN, the INP side carries the current, and D is held high, so HIT is low. When SHOUT crosses VTH the loads flip, XGB pulls D down and the inverter drives HIT high.

## Ports

| Port | Direction | Function |
|------|-----------|----------|
| INP | in | SHOUT |
| INN | in | VTH |
| HIT | out | high while INP is above INN, drives one sky130_fd_sc_hd__inv_1 |
| IB | bias | 5 uA sunk by the bias block, node at VDD minus 0.52 (ff) to 0.79 V (ss) |
| VDD, VSS | supply | |

## Sizing for offset

The kit's mismatch model gives a threshold sigma of 10.89 mV·um / sqrt(WL) for pfet_01v8_lvt and 3.36 mV·um / sqrt(WL) for nfet_01v8. With 250 um2 per input device the pair alone gives 0.97 mV for the pair difference. The loads (9 um2 each) add about 0.75 mV each pair, scaled down by their gm against the pair's gm (7.6 against 16). The Monte Carlo results below agree with this estimate.

## Results

All figures are schematic simulations with an ideal 5 uA sink on IB and an inv_1 load on HIT. Thresholds are from a 2 mV/us triangle ramp on INP with INN fixed at VREF + 25 mV.

| Corner | Hysteresis (mV) | Static offset (mV) | Idle supply current (uA) |
|--------|-----------------|--------------------|--------------------------|
| tt, 27 C, 1.8 V | 4.79 | 0.00 | 13.8 |
| ss, 0 C, 1.62 V | 4.21 | 0.00 | 13.5 |
| ff, 70 C, 1.98 V | 5.07 | 0.02 | 14.0 |
| sf, 0 C, 1.62 V | 4.21 | 0.00 | 13.7 |
| fs, 70 C, 1.98 V | 5.42 | 0.03 | 13.9 |

The idle current includes the 5 uA reference. The budget is 15 uA.

Mismatch was checked with MC_MM_SWITCH=1, seeds 1 to 20, with the same ramp. The same seeds draw the same devices at every corner, so the three rows are not independent.

| Corner | Offset mean (mV) | Offset sigma (mV) | Offset range (mV) | Hysteresis mean and sigma (mV) |
|--------|------------------|-------------------|-------------------|-------------------------------|
| tt | -0.47 | 1.11 | -2.08 to 1.52 | 4.84 and 0.49 |
| ss | -0.49 | 1.11 | -2.09 to 1.51 | 4.23 and 0.46 |
| ff | -0.46 | 1.11 | -2.08 to 1.54 | 5.11 and 0.48 |

Shaped pulses were CR-RC2 pulses, t^2 exp(-t/tau) with tau = 100 ns (200 ns peaking), on a baseline at the corner's VREF (0.78, 0.54, 1.05, 0.51 and 1.08 V) with VTH 25 mV above it. Delays are taken from the input crossing VTH to HIT crossing VDD/2, on the rising and on the falling side.

| Peak (mV) | Charge (fC) | tt | ss | ff | sf | fs |
|-----------|-------------|----|----|----|----|----|
| 10 | 3 | no hit | no hit | no hit | no hit | no hit |
| 50 | 15 | 115 / 180 ns | 111 / 175 ns | 119 / 182 ns | 108 / 169 ns | 125 / 192 ns |
| 250 | 75 | 51 / 165 ns | 50 / 162 ns | 53 / 168 ns | 49 / 155 ns | 55 / 177 ns |
| 500 | 150 | 42 / 163 ns | 40 / 159 ns | 43 / 165 ns | 40 / 153 ns | 44 / 175 ns |

Each entry with a delay is exactly one hit, given as rising and falling delay. At tt the hits are 404, 761 and 872 ns wide.

Every hit was a single clean edge pair (no second rising edge within the pulse window), and HIT stayed low between pulses and through a 10 us supply ramp with the bias block feeding IB.

Note that the comparator fires later than the static threshold suggests. A 200 ns shaped pulse must peak about 10 mV above VTH to fire at tt (35.1 mV fires, 35.0 mV does not), 10 mV at ss and sf (35 mV fires, 34 mV does not) and between 10 and 15 mV at ff and fs (40 mV fires, 35 mV does not). The 15 fC pulse has 10 to 15 mV of margin over this. Pulses just above this boundary still give a full-swing HIT, but a short one (31 ns at 35.1 mV, 56 ns at 35.2 mV, tt). The delay is set by the load nodes (about 200 fF each) charging from the slowly rising pair current, see ../notes/disc-delay.md.

The input capacitance on INP is 0.29 pF at rest and 0.37 pF just above threshold (tt, 1 MHz), which adds to the 1 pF on SHOUT.

Switching kicks back into both inputs through the large input devices. With 20 kOhm in series with each input, 1 pF on INP and 0.2 pF on INN, the 500 mV pulse lifted VTH by 20 mV for about 100 ns after HIT had already gone high, and there was still exactly one hit per pulse. VTH should come from a low-impedance or well-decoupled source, above all if several channels share it.
