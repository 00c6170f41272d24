# rf_unit: saturated current against gate headroom

The first cut's unit (six nfet_01v8 W=0.42 L=7.5) saturated at 7 to 8 nA, so with 5 nA of leakage the CSA had not returned 200 us after a 150 fC pulse at ss (rf_unit-discharge-current.md). Since I_sat R0 is about Vov/2n, the unit needs more overdrive at the same R0, and every millivolt of it comes out of VDD - VG at fs, 70 C, 1.98 V with R low. We moved to nfet_01v8_lvt for about 0.1 V more overdrive at the same VG and tried lengths in the rbias_loop bench (schematic, scratch configuration with the nine corners). Sixteen lvt devices of L=7.5 left VG 0.23 V under VDD at fs, 70 C but carried only 10.9 nA at ss and 9.3 nA at sf, 0 C, R high, short of 12 and 10 nA. Twenty-two and twenty-four devices met the currents but left 0.135 and 0.103 V of headroom. The unit is now ten lvt devices of W=0.42, L=15 (150 um), with 0.171 V at fs, 70 C and 10.2 to 10.9 nA at the weakest crossings (ff and sf with R high). The lvt bin for L of 8 to 20 um runs at all nine corners. The CSA now returns within 19 us at tt and 37 us at the worst crossing.
