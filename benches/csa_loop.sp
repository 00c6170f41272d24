cairn-shaper csa loop: loop gain at the CSA output, with Cf, Mf, the PZ network and the 14 pF detector
.include cells/pznet.spice
.include cells/frontend.spice
.include cells/rbias.spice
.include cells/shaper.spice
.include cells/zc.spice

vdd VDD 0 {vdd}
ibias VDD IBIAS 10u
rbias_source VDD IBIAS 10meg
cdetector IN 0 14p
ileak IN 0 5n

* the channel, with the core opened between the CSA output and its network
* The drawn core joins OUT_AMP and OUT on metal, so this bench takes the schematic
* subcircuits of core and frontend apart, with the p-well junction and the core's wiring.
xcsa IN OUT_AMP VBN VBP VCN VCP VDD 0 csa
xcsa_bias IBN_CSA IBP_CSA VBN VBP VCN VCP VDD 0 csa_bias
vprobe OUT OUT_AMP dc 0 ac 1
iprobe 0 OUT_AMP dc 0 ac 0
xnet IN OUT Y VG VWELL VDD RBT SA1 SA1 MA MA SA3 SA3 RBX RBT SB1 SB1 MB MB SB3 SB3 RBX pznet
xwell VWELL VDD well_junction

* wiring of the drawn core, lumped from its extraction (signoff extract signoff/core.toml core)
* OUT to Y and OUT to IN are mostly the fringe of each MIM's top plate over its bottom plate,
* the same in every unit. The rest of each net's wiring is taken to ground.
cwire_out_y OUT Y 128f
cwire_out_in OUT IN 16f
cwire_out OUT 0 132f
cwire_in IN 0 113f
cwire_y Y 0 80f
xrbias VG RBT RBX VREF IB_RB VDD 0 rbias
xshaper Y SA SHOUT VREF IB_SA IB_SB VDD 0 shaper
xblbuf VREF VBL VBL IB_BL VDD 0 ota
xdisc SHOUT VTH HIT IB_DISC VDD 0 disc
xzc SHOUT HIT TOUT IB_DISC VDD 0 zc $ the timing path on SHOUT beside the discriminator
xtout_load TOUT 0 0 VDD VDD TOUT_B sky130_fd_sc_hd__inv_1
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD 0 bias
vthreshold VTH VBL 25m
cshout SHOUT 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let tv = -v(out_amp) / v(out)
wrdata csa_v.txt tv
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let ib = -i(vprobe)
let ti = (1 - ib) / ib
wrdata csa_i.txt ti
.endc
.end
