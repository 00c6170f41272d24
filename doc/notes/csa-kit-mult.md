# csa: mult= on kit FETs does not multiply the current

The first csa netlist gave 22 uA of supply current instead of about 200 uA at tt, 27 C. The kit's FET subcircuits take mult= only into the mismatch term and never pass it to the device, so XM1 with mult=64 behaved as a single W=20 device (a one-device test draws 13.4 uA with mult=1 and with mult=2, and 26.7 uA with m=2). Every multi-finger kit FET in our cells now carries both mult=N (for the right mismatch scaling) and m=N (for the current). The same holds for the poly resistor subcircuits, where m= does not reach the inner device either, so the sink degeneration is a wide resistor (res_high_po_5p73) rather than 38 units.
