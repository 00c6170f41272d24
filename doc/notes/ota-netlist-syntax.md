# Inline comments and parameter names in the ota

Two netlist details stopped the first decks before any analysis ran (bench_tran.cir at tt). ngspice reads a `*` after the device parameters as part of the line and fails with a formula error, so reasons beside a device are written after `$`. A subckt parameter called `ln` collides with the natural-log function in expressions and gives "Expression err: ln", so the load length is called `lload`.
