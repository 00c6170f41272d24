# core (drawn)

The core is the part of the channel that is drawn: the csa devices on the signal path (M1, the fold sink and its degeneration resistor, the PMOS load, both cascodes and the 1.4 pF output MIM), and the whole pole-zero network of pznet (Cf, Mf, the eight Cpz and eight Mpz units and the start-up diode XMH). `layout/core.py` draws it with gdstk on the sky130A layers and writes build/gds/core.gds (`make gds`). The script takes every size from cells/csa.spice, cells/pznet.spice and cells/rf_unit.spice, so the drawing follows the netlists. A device dropped from pznet is dropped from its cell of the array. The picture below is made by `make picture` (layout/plot.py).

![core layout](../layout_core.png)

## Floorplan

The csa sits on the left in two columns and the feedback array on the right.

- The NMOS column holds the fold sink in four rows of 10, 9, 10 and 9 fingers (W 8, L 2), the NMOS cascode above it and the 26 x 26 um output MIM on top. The sink's degeneration resistor (res_high_po_5p73, L 12) stands to its left.
- The PMOS column, in one n-well on VDD, holds M1 in four rows of 16 fingers (W 8, L 0.95). Rows 0 and 3 are one half and rows 1 and 2 the other, so both halves have their centroid at the middle of the block. The PMOS cascode, the load and the start-up diode sit above M1.
- The fold node F runs on metal 3 between the columns, VDD on metal 3 at the right of the PMOS column.

Every gate line enters on metal 1 at a labelled pad (VBN, VBP, VCN, VCP). The bias references, the large RC filters of these lines and the cascode gate bias stay schematic in cells/csa_bias.spice, because they are bias distribution and take about 12800 um2 of MOS capacitance. They can be drawn with the rest of the channel.

## Feedback array

Cf is a 12.1 x 12.1 um cap_mim_m3_1 unit and the eight Cpz are 12.34 x 12.34 um units, 4% more area, on a 25.5 um pitch, Cf in the centre, with a ring of 16 dummy units of the Cpz size around the 3 x 3 array. The larger Cpz puts the replica's zero where the CSA's finite gain puts its pole (see ../notes/core-residual-finite-gain.md). Cf keeps the ring's plate places, so its wiring is the same as every other cell's. The dummies have both plates on VSS, and LVS drops them. Under every MIM sits its own rf_unit (ten nfet_01v8_lvt W 0.42 L 15, folded into ten rows on one poly column), Mf under Cf and each Mpz under its Cpz. The wiring of every cell is the same:

- the unit's B end climbs on metal 1 and metal 2 to the tab of its own MIM's bottom plate (metal 3),
- the A end runs on metal 2 to a metal 3 island beside the MIM and up to a metal 4 strap that joins the top plates,
- the gate reaches VG and the two well ties reach VWELL on metal 1 buses that cross the array.

The eight Cpz bottom plates are joined into Y by metal 3 bridges around the ring. IN leaves the centre plate on metal 2 to the left, to the gates of M1, and OUT leaves the top plates on metal 4 above the first row, so the two never cross. All nine units share one deep n-well (82.5 x 82.5 um) whose p-well is tied to VWELL by the units' own ties, inside an n-well ring on VDD.

Magic extracts no p-well to deep n-well junction, only its area capacitance, which appears as about 0.77 pF from VWELL to VDD in the extraction. The junction is therefore entered one level up, in cells/frontend.spice (cell well_junction), with the drawn perimeter of 330 um for its sidewall charge and leakage.

## Ports

| port | description |
|---|---|
| IN | gate of M1, bottom plate of Cf, B end of Mf, XMH |
| OUT | csa output, top plates of Cf and Cpz, A ends of all units, output MIM |
| Y | bottom plates of the Cpz, B ends of the Mpz, to shaper stage A |
| VG, VWELL | gate and p-well of the nine units |
| VBN, VBP, VCN, VCP | filtered gate lines of the sink, load and cascodes, from csa_bias |
| VDD, VSS | supply |

The old core ports (IN OUT Y VG VWELL IBN IBP VDD VSS) belong to cells/frontend.spice, which holds the core, csa_bias and the well junction and is what the channel and the benches instantiate. benches/csa_loop.sp opens the loop between the csa and its network, which the drawing joins on metal, so it runs on the schematic subcircuits with the extracted wiring lumped onto IN, OUT and Y.

## Sign-off

`signoff run signoff/core.toml` finds no DRC error in Magic's full rules or in the KLayout deck, and netgen matches the layout with the schematic (cells/core.spice with cells/pznet.spice). The cell is 203.3 x 139.3 um (core.area_um2 28332) and carries 2779 fF of wiring capacitance (core.wiring_fF), most of it between the supplies and from VDD to VWELL (the well area). These figures come from the sign-off run of one `bash .ci/run` on a clean clone of commit 28c81ab.

| net pair | extracted |
|---|---|
| OUT to Y | 127.5 fF |
| OUT to IN | 15.7 fF |
| IN to everything else | 113 fF |
| OUT to everything else | 132 fF |
| Y to everything else | 80 fF |

OUT to Y and OUT to IN are mostly the fringe of each MIM's top plate to its own bottom plate, about 15.5 fF a unit, which Cf and the Cpz share alike (signoff extract signoff/core.toml core). It raises Cf and Cpz by about 5% together and leaves about 0.3 fF of IN to OUT that the replica does not copy, 0.1% of Cf.

The same run simulates the core bench on the extracted core with the other blocks schematic. The replica residual is -0.20% of the SA peak at tt, -0.25% at ss and +0.33% at ff against the 0.45% of the core_residual row. The row stays on the pending list only because its load (stage A, the bias cells and rbias) is not drawn yet. The planted layout fault tests/faults/core_bridge_on_island.patch moves the bottom-plate bridges onto the OUT islands and is caught by LVS (OUT and Y shorted). The fault that drops one Mpz unit from pznet, and so from the drawing, is caught by the core_residual row.

## Results in the channel

Every row of signoff/channel.toml but the CSA phase margin simulates the extracted core. From the same CI run:

| figure | tt | ss | ff |
|---|---|---|---|
| peak at 150 fC | 496 mV | 514 mV | 456 mV |
| peaking time | 205.3 ns | 212.0 ns | 205.1 ns |
| undershoot at 150 fC | 0.40% | 0.45% | 0.21% |
| undershoot at 15 fC, no leakage | 0.29% | 0.20% | 0.36% |
| ENC at 14 pF | 983 e | 868 e | 1164 e |
| CSA step per fC at 15 fC (core bench) | 2.79 mV | 2.53 mV | 3.04 mV |
| start-up after a 10 us ramp | 198 us | 215 us | 179 us |

The ENC at ff stays under the 1200 e limit. The dummy MIMs appear in the extraction as capacitors from VSS to VSS, which the LVS drops before netgen compares. IN carries 113 fF of drawn wiring against the 200 fF that the schematic estimate assumed.
