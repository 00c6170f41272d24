* cairn-shaper channel, top level
.subckt channel IN SHOUT HIT TOUT VTH VBL IBIAS VDD VSS

* charge amplifier and pole-zero replica
xfrontend IN CSAOUT Y VG VWELL RBT RBX IBN_CSA IBP_CSA VDD VSS frontend
xrbias VG RBT RBX VREF IB_RB VDD VSS rbias

* shaper and baseline reference
xshaper Y SA SHOUT VREF IB_SA IB_SB VDD VSS shaper
xblbuf VREF VBL VBL IB_BL VDD VSS ota $ the defaults are the follower sizing

* discriminator
xdisc SHOUT VTH HIT IB_DISC VDD VSS disc

* zero-crossing timing, on the discriminator's reference line
xzc SHOUT HIT TOUT IB_DISC VDD VSS zc

* bias
xbias IBIAS VREF VWELL IBN_CSA IBP_CSA IB_RB IB_SA IB_SB IB_BL IB_DISC VDD VSS bias

.ends channel
