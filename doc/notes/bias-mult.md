# The kit's mult= does not multiply current

An nfet_01v8 W=2 L=1 with mult=2 carried exactly the same drain current as the same device with mult=1 (mult.cir, schematic simulation at tt, 12.2 uA both). In these model files mult only enters the mismatch term, where it divides the threshold sigma by sqrt(mult), so a mult=2 device would look twice as well matched while carrying the current of one. The bias block therefore sizes every ratio with identical separate instances and never uses mult.
