# csa: fold sink in triode

The first fold sink used 38 units of W=2, L=2 with 500 Ohm degeneration. In the schematic operating point at tt, 27 C the sink had 0.074 V across it against a saturation voltage of 0.19 V, so it carried 113 uA instead of 190 uA and M1 ran at 84 uA. We widened the units to W=8, L=2 (saturation voltage 0.10 V) and set VCN so that the fold node sits near 0.29 V at tt. The sink now keeps at least 0.07 V of margin over saturation at sf, 0 C, 1.62 V.
