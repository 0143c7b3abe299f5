.subckt sulag_bias iref en base th_high th_low vcm vxcm ib_s1 ib_s2 ib_s3 ib_det ib_cmph ib_cmpl vdd vss

* REFERENCE
xnr0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 0.25 uA, gm/ID 13, 1.6 % mirror spread
xnr1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 1 uA in four
xnr2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 1 uA in four
xnr3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 1 uA in four

* BIAS LINES
xns10 ib_s1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 1 uA
xns11 ib_s1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns12 ib_s1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns13 ib_s1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns20 ib_s2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 1 uA
xns21 ib_s2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns22 ib_s2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns23 ib_s2 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns30 ib_s3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 1 uA
xns31 ib_s3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns32 ib_s3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xns33 ib_s3 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xndet0 ib_det iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 0.5 uA
xndet1 ib_det iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xncmph0 ib_cmph iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit, 0.25 uA
xncmpl0 ib_cmpl iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit, 0.25 uA

* THRESHOLD LADDER
xnl0a pl iref nl0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacks of two units give one unit of current with half its spread
xnl0b nl0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xnl1a pl iref nl1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xnl1b nl1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xpld0a pl pl pd0 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked as nl, gm/ID 5 for mirror accuracy
xpld0b pd0 pl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xpld1a pl pl pd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xpld1b pd1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xpls0a th_high pl ps0 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches pld, still saturated at 1.62 V
xpls0b ps0 pl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xpls1a th_high pl ps1 vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xpls1b ps1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xr0 base la1 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit, th_low is 4 units above base
xr1 la1 la2 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr2 la2 la3 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr3 la3 th_low vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr4 th_low lb1 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ th_high is 16 units above base
xr5 lb1 lb2 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr6 lb2 lb3 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr7 lb3 lb4 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr8 lb4 lb5 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr9 lb5 lb6 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr10 lb6 lb7 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr11 lb7 lb8 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr12 lb8 lb9 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr13 lb9 lb10 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr14 lb10 lb11 vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xr15 lb11 th_high vss sky130_fd_pr__res_high_po w=0.35 l=123 $ unit
xcl th_low base sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ absorbs comparator kickback
xch th_high base sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ absorbs comparator kickback

* STAGE REFERENCES
* vcm copies the input level of stage 1's current follower with three of the
* input device's 5 um fingers at its current density. The kit's threshold
* moves with the finger width, and a single 16 um replica sat 11 mV above the
* drawn input node. The source's common-mode loop must sense vcm without
* loading it, since vcm is a source follower of about 40 kOhm.
xvcn0 vcmg iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units, 1 uA
xvcn1 vcmg iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcn2 vcmg iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcn3 vcmg iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcpd vcmg vcmg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, since its error moves vcm
xvcp vcm vcmg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcf0 vcmd vss vcm vcm sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA in three fingers, as the input device's 4 uA in twelve
xvcf1 vcmd vss vcm vcm sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvcf2 vcmd vss vcm vcm sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvcd vcmd vcmd vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ stands for the follower's shunt device
xvcog vcmg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvcpd0 vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vxcm sets the R2 common mode of every stage at 0.45 vdd, which keeps both
* the replica outputs and the centre-tap switches in range at 1.62 V.
xrxt vdd vxcm vss sky130_fd_pr__res_high_po_0p35 l=1105 $ 1.1 MOhm
xrxb vxcm vxcmb vss sky130_fd_pr__res_high_po_0p35 l=903 $ 0.9 MOhm
xnxs vxcmb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the divider in power-down

* POWER-DOWN
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 against off-state leakage
xoref iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shuts every NMOS mirror
xopl pl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shuts the ladder source, L 0.35 against leakage
xoth th_high enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xotl th_low enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xos1 ib_s1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xos2 ib_s2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xos3 ib_s3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xodet ib_det en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xocmph ib_cmph en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xocmpl ib_cmpl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
.ends
