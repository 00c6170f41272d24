# Switch-on of the decision stage

The decision stage draws its 20 uA only while HIT is high. The first version switched the tail at its drain, and the drain node of the 40 um tail device, sitting at VDD while off, dumped its charge into the pair's tail when HIT rose. The tail jumped 0.4 V in 1 ns, the preamplifier's load nodes 190 mV, and COPY 13 mV (block bench with SHOUT from a recorded pulse, schematic, tt). The switch now sits between VDD and the tail device's source, so that the device limits the inrush, and a 1 uA standby current holds the tail near its operating point. The kick on SHOUT less its copy fell to 4 to 5 mV in that bench, with SHOUT ideal.

A first version also pulled DECIDE to VDD while off. The copy-side pair device then conducted backwards from DECIDE into the tail and on through the diode side, 48 uA at idle. DECIDE is now held low while off, and ZC is gated by a copy of HIT delayed about 7 ns, so that the state DECIDE takes while the stage settles never reaches the latch.

The first arm comparator set its 20 mV threshold with a pair device 1.8 times wider on the copy side. At switch-on the wider device kicked its own load node harder, which looked like 27 mV of difference and armed the latch on a slow drift of SHOUT at start-up. The pair is now matched and the threshold comes from a 1.8 to 1 mirror.
