# Reference diode moved to pfet_01v8_lvt

With a pfet_01v8 W=4 L=2 reference diode at 5 uA the IB node sat at 0.52 V at tt (VSG 1.28 V), and the tail source was left with under 0.4 V of drain voltage at 1.62 V when VREF is high (dbg.cir, schematic simulation at tt). The bias block's cascoded NMOS sink on IB also needs more than that. All three PMOS of the mirror are now pfet_01v8_lvt W=8 L=2 per 5 uA, which puts IB at 1.11 V at tt, 0.81 V at ss/0C/1.62V, 0.76 V at sf/0C/1.62V and 1.48 V at fs/70C/1.98V (idle_*.cir).
