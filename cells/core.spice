* core: charge amplifier with its feedback, pole-zero network and rbias's units, the drawn cell
.subckt core IN OUT Y VG VWELL R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B R7A R7B R8A R8B
+ VBN VBP VCN VCP VDD VSS
Xcsa IN OUT VBN VBP VCN VCP VDD VSS csa $ amplifier, 196 uA
Xnet IN OUT Y VG VWELL VDD R1A R1B R2A R2B R3A R3B R4A R4B R5A R5B R6A R6B R7A R7B R8A R8B pznet $ Cf, Mf, the 8 x replica and rbias's units, one rf_unit array
.ends core
