* core: charge amplifier with its feedback and pole-zero network
.subckt core IN OUT Y VG VWELL IBN IBP VDD VSS
Xcsa IN OUT IBN IBP VDD VSS csa $ amplifier, 196 uA plus the IBN reference
Xnet IN OUT Y VG VWELL VDD VSS pznet $ Cf, Mf and the 8 x replica, drawn as 3 x 3 arrays
.ends core
