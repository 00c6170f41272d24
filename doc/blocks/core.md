# core (drawn)

The core is the part of the channel that is drawn: the csa devices on the signal path (M1, the fold sink and its degeneration resistor, the PMOS load, both cascodes and the 1.4 pF output MIM), the whole pole-zero network of pznet (Cf, Mf, the eight Cpz and eight Mpz units and the start-up diode XMH), and rbias's eight units with 32 dummies, so that every rf_unit of the channel is in one array. `layout/core.py` draws it with gdstk on the sky130A layers and writes build/gds/core.gds (`make gds`). The script takes every size from cells/csa.spice, cells/pznet.spice and cells/rf_unit.spice, so the drawing follows the netlists. A Cpz or Mpz dropped from pznet is dropped from its cell of the array. The picture below is made by `make picture` (layout/plot.py).

![core layout](../layout_core.png)

## Floorplan

The csa sits on the left in two columns and the feedback array on the right.

- The NMOS column holds the fold sink in four rows of 10, 9, 10 and 9 fingers (W 8, L 2), the NMOS cascode above it and the 26 x 26 um output MIM on top. The sink's degeneration resistor (res_high_po_5p73, L 12) stands to its left.
- The PMOS column, in one n-well on VDD, holds M1 in four rows of 16 fingers (W 8, L 0.95). The PMOS cascode, the load and the start-up diode sit above M1.

M1 and the fold sink are single devices that match nothing else on the chip, so their rows are not arranged about a common centroid.
- The fold node F runs on metal 3 between the columns, VDD on metal 3 at the right of the PMOS column.

Every gate line enters on metal 1 at a labelled pad (VBN, VBP, VCN, VCP). The bias references, the large RC filters of these lines and the cascode gate bias stay schematic in cells/csa_bias.spice, because they are bias distribution and take about 12800 um2 of MOS capacitance. They can be drawn with the rest of the channel.

## Feedback array

Cf is a 12.1 x 12.1 um cap_mim_m3_1 unit and the eight Cpz are 12.56 x 12.56 um units, 7.7% more area, on a 25.5 um pitch, Cf in the centre, with a ring of 16 dummy units of the Cpz size around the 3 x 3 array. The larger Cpz puts the replica's zero a little past the pole that the CSA's finite gain sets, so the slow tail goes slightly negative and balances the short positive tail of the same finite gain at ff (see ../notes/core-residual-fast-low-supply.md). Cf keeps the ring's plate places, so its wiring is the same as every other cell's. The dummies have both plates on VSS, and LVS drops them. Under every MIM sits its own rf_unit (ten nfet_01v8_lvt W 0.42 L 15, folded into ten rows on one poly column), Mf under Cf and each Mpz under its Cpz. The wiring of every cell is the same:

- the unit's B end climbs on metal 1 and metal 2 to the tab of its own MIM's bottom plate (metal 3),
- the A end runs on metal 2 to a metal 3 island beside the MIM and up to a metal 4 strap that joins the top plates,
- the gate reaches VG and the two well ties reach VWELL on metal 1 buses that cross the array.

The eight Cpz bottom plates are joined into Y by metal 3 bridges around the ring. IN leaves the centre plate on metal 2 to the left, to the gates of M1, and OUT leaves the top plates on metal 4 above the first row, so the two never cross.

Under the ring of 16 dummy MIMs sits a second ring of rf_units, and a third ring of rf_units without MIMs surrounds it, so the units form a 7 x 7 array with Mf in the centre and the eight Mpz around it. rbias's eight units (XMR1 to XMR8) take the cells next to the ring's corners, and each level of rbias's two strings is a pair placed point-symmetric about Mf (XMR1 and XMR5 at the strings' top, and so on). Each rbias unit has its gate on VG and its two ends on metal 2 straight out of the well to its own port, and rbias strings them (cells/frontend.spice). Eight dummies (XMD1 to XMD8) fill that ring's corners and middles, and 24 more (XMD9 to XMD32, anticlockwise from the bottom left corner) make up the outer ring. Their ends and gate are tied on metal 1 to their own well tie, so every terminal is on VWELL and they are off. They are in the schematic too, so LVS compares them like any unit. rbias's units set R0 for Mf, so they must see the same surroundings as Mf and the Mpz. The outer ring keeps them away from the array's edge and from the well's edge, and an edge or well-proximity effect then falls on dummies only. rbias's ends leave the well on metal 2 across the outer ring, and the dummies there carry no metal 2.

All 49 units share one deep n-well (180.5 x 172.5 um), centred on the array with 5 um from the outermost units to its edge on every side, whose p-well is tied to VWELL by the units' own ties, inside an n-well ring on VDD.

Magic extracts no p-well to deep n-well junction, only its area capacitance, which appears as 3.64 pF from VWELL to VDD in the extraction (`signoff run signoff/core.toml --only drc,lvs,pex`, build/signoff/core/netlists/core.spice). The junction is therefore entered one level up, in cells/frontend.spice (cell well_junction), with the drawn perimeter of 706 um for its sidewall charge and leakage.

## Ports

| port | description |
|---|---|
| IN | gate of M1, bottom plate of Cf, B end of Mf, XMH |
| OUT | csa output, top plates of Cf and Cpz, A ends of all units, output MIM |
| Y | bottom plates of the Cpz, B ends of the Mpz, to shaper stage A |
| VG, VWELL | gate and p-well of every unit; the dummies' ends and gates are on VWELL |
| R1A, R1B to R8A, R8B | the two ends of rbias's units XMR1 to XMR8 |
| VBN, VBP, VCN, VCP | filtered gate lines of the sink, load and cascodes, from csa_bias |
| VDD, VSS | supply |

cells/frontend.spice holds the core, csa_bias and the well junction and is what the channel and the benches instantiate. It strings rbias's units in two strings of four from its port T to its port X (XMR1 to XMR4 and XMR5 to XMR8), which go to rbias. benches/csa_loop.sp opens the loop between the csa and its network, which the drawing joins on metal, so it runs on the schematic subcircuits with the extracted wiring lumped onto IN, OUT and Y.

## Sign-off

`signoff run signoff/core.toml --only drc,lvs,pex` finds no DRC error in Magic or KLayout, and netgen matches the layout with the schematic (cells/core.spice with cells/pznet.spice), 527 devices on both sides in netgen.out, 490 of them the 49 rf_units' devices (the LVS line of the report counts 507). The cell is 264.1 x 181.3 um (core.area_um2 47900, against 31334 with the 5 x 5 array and 28332 with the 3 x 3 array) and carries 9009 fF of capacitance in its extraction (core.wiring_fF of the same run, against 5229 fF with the 5 x 5 array). Most of it lies from VWELL to VDD (3.64 pF, the well area) and between the supplies (4.11 pF). The net pairs below come from the same extraction.

| net pair | extracted |
|---|---|
| OUT to Y | 127.5 fF |
| OUT to IN | 15.7 fF |
| IN to everything else | 119 fF |
| OUT to everything else | 136 fF |
| Y to everything else | 85 fF |

OUT to Y and OUT to IN are mostly the fringe of each MIM's top plate to its own bottom plate, about 15.5 fF a unit, which Cf and the Cpz share alike (same extraction). It raises Cf and Cpz by about 5% together and leaves about 0.3 fF of IN to OUT that the replica does not copy, 0.1% of Cf.

The core bench on the extracted core with the other blocks schematic gives a replica residual of +0.213% of the SA peak at tt (`signoff sim signoff/core.toml core --corner tt --samples 0`) against the 0.45% of the core_residual row, the same as with the 5 x 5 array (+0.21%). The former drawing gave -0.20%, -0.25% and +0.33% at tt, ss and ff in the sign-off run of commit 28c81ab. The row stays on the pending list only because its load (stage A, the bias cells and rbias's amplifier and resistor) is not drawn yet. The planted layout fault tests/faults/core_bridge_on_island.patch moves the bottom-plate bridges onto the OUT islands and is caught by LVS (OUT and Y shorted). The fault that drops one Mpz unit from pznet, and so from the drawing, is caught by the core_residual row.

## Results in the channel

Every row of signoff/channel.toml but the CSA phase margin simulates the extracted core. From the sign-off run of the former drawing (3 x 3 array, commit 28c81ab):

| figure | tt | ss | ff |
|---|---|---|---|
| peak at 150 fC | 496 mV | 514 mV | 456 mV |
| peaking time | 205.3 ns | 212.0 ns | 205.1 ns |
| undershoot at 150 fC | 0.40% | 0.45% | 0.21% |
| undershoot at 15 fC, no leakage | 0.29% | 0.20% | 0.36% |
| ENC at 14 pF | 983 e | 868 e | 1164 e |
| CSA step per fC at 15 fC (core bench) | 2.79 mV | 2.53 mV | 3.04 mV |
| start-up after a 10 us ramp | 198 us | 215 us | 179 us |

On the 7 x 7 array the pulse bench at tt (`signoff sim signoff/channel.toml pulse --corner tt --samples 0`) gives a 498.6 mV peak, 232.5 ns peaking time, 0.578% undershoot and 19.06 us recovery. The same bench on the 5 x 5 array of the parent commit fc92c36 gives 498.8 mV, 232.5 ns, 0.578% and 19.06 us, so the added ring moves none of them. Both runs miss the 190 to 210 ns of the peaking_typical row and the 0.3% of undershoot_stretch, which the table above (from 28c81ab) does not show.

The ENC at ff stays under the 1200 e limit. The dummy MIMs appear in the extraction as capacitors from VSS to VSS, which the LVS drops before netgen compares. IN carries 113 fF of drawn wiring against the 200 fF that the schematic estimate assumed.
