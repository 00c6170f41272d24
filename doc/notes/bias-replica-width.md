# Replica current 4 % low from mixed mirror widths

The first netlist mirrored the 10 uA reference (one W=20 L=8 device) into W=10 sinks for 5 uA and W=5 sinks for the 2.5 uA replicas. The operating point of the bias bench (bop_tt.cir, schematic simulation at tt) showed the 5 uA outputs correct at 5.01 uA but the replicas at 2.40 uA instead of 2.52 uA, which put VREF 2.4 mV above V(IN). The nfet_01v8 model shifts the threshold with 1/W, so a W=5 device does not mirror a W=20 device in the 1:4 ratio. We now build every NMOS mirror device from one W=5 L=8 unit and parallel separate instances, and the replicas carry 2.52 uA with VREF within 1.3 mV of V(IN) at tt, ss and ff.
