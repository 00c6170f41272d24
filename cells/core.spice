* core: charge amplifier with its feedback and pole-zero network, the drawn cell
.subckt core IN OUT Y VG VWELL VBN VBP VCN VCP VDD VSS
Xcsa IN OUT VBN VBP VCN VCP VDD VSS csa $ amplifier, 196 uA
Xnet IN OUT Y VG VWELL VDD pznet $ Cf, Mf and the 8 x replica, drawn as 3 x 3 arrays
.ends core
