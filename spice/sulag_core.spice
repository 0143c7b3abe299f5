.subckt sulag_core inp inn outp outn vcm iref en
+ s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20 mute rst1 rst2 rst3 discharge
+ above_high below_low
+ vdd_stage1 vdd_stage2 vdd_stage3 vdd_detector vdd_comparator vdd_bias vss

* AMPLIFIER CHAIN
xstage1 inp inn o1p o1n s1_g0 s1_g20 rst1 mute en ib1 vxcm vcm vdd_stage1 vss sulag_stage1
xstage2 o1p o1n o2p o2n s2_g0 s2_g10 s2_g20 rst2 en ib2 vxcm vdd_stage2 vss sulag_stage
xstage3 o2p o2n outp outn s3_g0 s3_g10 s3_g20 rst3 en ib3 vxcm vdd_stage3 vss sulag_stage
cw1p o1p vss 30f $ wire load
cw1n o1n vss 30f $ wire load
cw2p o2p vss 30f $ wire load
cw2n o2n vss 30f $ wire load
cwop outp vss 50f $ wire load, pad side
cwon outn vss 50f $ wire load, pad side

* LEVEL DETECTION
xdetector outp outn det base discharge mute en ibdet vdd_detector vss sulag_detector
xhigh det th_high above_high en ibch vdd_comparator vss sulag_comparator
xlow th_low det below_low en ibcl vdd_comparator vss sulag_comparator
cwdet det vss 20f $ wire load
cwth th_high vss 20f $ wire load
cwtl th_low vss 20f $ wire load

* BIAS
xbias iref en base th_high th_low vcm vxcm ib1 ib2 ib3 ibdet ibch ibcl vdd_bias vss sulag_bias
cwib1 ib1 vss 40f $ wire load, bias line
cwib2 ib2 vss 40f $ wire load, bias line
cwib3 ib3 vss 40f $ wire load, bias line
cwxcm vxcm vss 60f $ wire load, shared reference

.ends sulag_core
