# csa: slow start-up through the feedback unit

In a schematic start-up run of the full channel at ss, 0 C, 1.62 V (10 us supply ramp, 5 nA leakage), the shaper output took 432 us after the ramp to settle within 1 mV, close to the 500 us limit. The ramp leaves IN near 0.46 VDD through the gate capacitance of M1, the CSA output saturates at VDD, and only Mf (about 50 nA at that bias) charges the 35 pF on IN up to VREF. We added a diode-connected pfet_01v8 W=0.42 L=4 from OUT to IN that conducts only while OUT is more than a PMOS threshold above IN. Start-up is now 269 us at ss (247 us at tt, 224 us at ff), and the shaped peak of a full-scale pulse moves by less than 0.03 % at fs and ff, 70 C, where the device leaks most.
