# rbias: VG held near 0 V after the supply ramp

After the amplifier was enlarged, a start-up run of the full channel at tt (schematic, 10 us supply ramp) showed VG staying near 0 V until about 100 us and settling only 353 us after the ramp. Two things caused it. The supply ramp couples X up to 1.7 V through the gate-to-well capacitance of the large lvt pair, and with VG low the units are off, so only the 8.5 nA sink discharges X while the amplifier, seeing X above Y, keeps VG down. On top of that the 4 pF Miller capacitor and 0.1 uA of pull-up slewed VG at only 17 mV/us. We added XMSU, a W=0.42 L=1 lvt PMOS from X to VSS with its gate on VG, which pulls X down while VG is low and is off in operation, cut the Miller capacitor to 2 pF and doubled the pull-up to 0.2 uA. VG now leaves 0 V within 10 us of the ramp and settles 134 us after it at tt, with 92 degrees of phase margin.
