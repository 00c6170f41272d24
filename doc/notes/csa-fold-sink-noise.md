# csa: fold sink noise

The channel noise bench (schematic .noise at ff, 70 C, 1.98 V, 14 pF) gave 1095 e rms from the csa devices, against about 800 e allowed for the CSA side. The fold sink with its 500 Ohm degeneration made 755 e of it, as much as M1 (724 e), because its gm after degeneration was still 0.46 of M1's and the resistor's own noise current is 4kT/R. We raised the degeneration to 750 Ohm (28.5 kOhm in the reference, 57 kOhm under the VCP copy) and lifted VCN so that the fold node moves up with it, which together with the W=8 L=0.95 input fingers gives 987 e at ff and 823 e at tt. 1 kOhm would give about 940 e at ff, but with OUT at VREF it leaves only 41 mV of saturation margin on the NMOS cascode at ss and 46 mV on the sink at sf, 0 C, 1.62 V, so the CSA side still misses 800 e at ff.
