# Replica residual at ff misses the core row

The core bench (core loaded by shaper stage A, 5 nA leakage) gives a residual tail at SA of 0.490% of the SA peak after 15 fC at ff, 70 C, 1.98 V, against the row's 0.45%. It is 0.31% at tt and 0.26% at ss, and after 150 fC it stays within 0.2% at every corner. The run used the extracted core with every other block schematic (`signoff run signoff/core.toml` and `signoff sim signoff/channel.toml core --corner ff --samples 0`). With the schematic core (`--schematic`) the same corner gives 0.485%, so the layout adds only 0.005% and the miss comes from the circuit, with the ten-device lvt rf_unit in place.

The extraction adds about 15.5 fF of fringe between each MIM's top plate and its bottom plate to every unit alike, and 0.3 fF from IN to OUT that the replica does not copy (0.1% of Cf), which is consistent with the small change. The cause of the 0.49% at ff has not been analysed here, and the design is not changed for it. The row stays on the pending list.
