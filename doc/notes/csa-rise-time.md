# csa: closed-loop rise too fast after the filter fix

Once the sink gate was properly decoupled, the 10 to 90 % rise of OUT on a 150 fC step fell from 191 ns to 151 ns in a schematic transient at tt, 27 C, an equivalent single-pole time constant of 69 ns instead of about 100 ns. The rise is one of the three shaping poles, so we added a 1.4 pF MIM capacitor from OUT to VSS inside the csa. The rise is now 221 ns (100.6 ns equivalent) at tt and the loop keeps 93 degrees of phase margin.
