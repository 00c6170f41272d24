# rbias: amplifier offset against a 14 mV drop

The first rbias compared the drop of 9 nA across Mr with the drop of the 5 uA reference across a 2.7 kOhm resistor, with a small lvt pair (W=4 L=2) and small mirrors. In a mismatch run at tt, 27 C (schematic, 12 samples) the loop offset reached 15 mV against the 14 mV drop, VG spread from 1.34 to 1.80 V and R0 from 1.0 to 13.7 MOhm. In the full channel one such sample pushed the CSA baseline to 1.47 V with 5 nA leakage, because the feedback unit could no longer carry the leakage, and the shaped peak halved. We now pass equal currents through Mr and a 1.58 MOhm poly resistor from two matched 8-unit sinks, and use a W=20 L=8 x2 lvt pair and W=10 L=7.5 x2 mirrors. The VG spread is 5.5 mV rms over 20 samples, and eight channel samples at tt and six at ss keep the CSA baseline within 31 to 82 mV of VREF.
