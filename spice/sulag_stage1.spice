.subckt sulag_stage1 inp inn outp outn g0 g20 rst mute en ib vxcm vcm vdd vss

* LOCAL BIAS
* ib is sunk by sulag_bias (1 uA). Every current below is a copy of it.
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 14, long for matching
xpbn vnb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 18, sink reference
xpbc vcg ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncr vcg vcg ncr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the folding device
xrcr ncr vss vss sky130_fd_pr__res_high_po_0p35 l=305 $ 0.33 V under the folding device at 1 uA, room for the degenerated sink
xpbq vnbq ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbq vnbq vnbq snbq vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ quiet reference
xrnbq snbq vss vss sky130_fd_pr__res_high_po_0p35 l=185 $ 0.2 V, the most that leaves dcp its room at the 0 dB peaks
xnpq vpq vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppq vpq vpq spq vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quiet source reference
xrppq vdd spq vss sky130_fd_pr__res_high_po_0p35 l=139 $ 0.15 V
* The battery references carry three times their devices' idle current, since
* each battery swings from 1.8 V in power-down to about 0.45 V at the wake,
* and at 1 uA that took 4 us of the 10 us start-up.
xp3 vb4 vb4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ voltage follower class-AB reference, 4 uA in m4v
xp3c vb4c vb4c vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.35 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ current follower class-AB reference at 3 uA, 2 uA in m4c
xpb2c vb2c ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5 uA
xnb2c vb2c vb2c vss vss sky130_fd_pr__nfet_01v8 w=51 l=0.7 ad=14.79 as=14.79 pd=102.58 ps=102.58 $ three times m2c at its idle 0.5 uA
xn3c vb4c vnb vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA
xn3 vb4 vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE BIAS
* Each diode sits on a resistor, so the class-AB drains keep about that drop
* at the signal peak.
xpcn vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncn vcn vcn scn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um wide, since narrower diodes did not track the cascodes over corners
xrcn scn vss vss sky130_fd_pr__res_high_po_0p35 l=231 $ 0.25 V, room for the replica cascode at 20 dB
xncp vcp vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp vcp vcp scp scp sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own n-well, as the cascodes
xrcp vdd scp vss sky130_fd_pr__res_high_po_0p35 l=324 $ 0.35 V, 0.3 V left at the peak

* POWER-DOWN
xinven enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ L 0.35 keeps idle leakage low
xpdib ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdnq vnbq enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdnb vnb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdvc vcg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdcn vcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdpq vpq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdb2c vb2c enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdb4c vb4c en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdb4 vb4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdop outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdon outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RESET DRIVER
xrs1n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs1p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrs2n rstd rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrs2p rstd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* MUTE
* Both bodies sit at vcm, so neither threshold is raised by the 1 V input
* common mode. At ss, 1.62 V, 0 C the NMOS has only 0.6 V of gate drive and
* gives 9 dB alone, so a PMOS with its gate at ground carries the shunt there.
xmtan muteb mute vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtap muteb mute vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmtbn muted muteb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtbp muted muteb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmute inp muted inn vcm sky130_fd_pr__nfet_01v8 w=90 l=0.15 ad=26.1 as=26.1 pd=180.58 ps=180.58
xmutep inp muteb inn vcm sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ own n-well at vcm, 22 dB at ss with the NMOS

* INPUT RESISTORS
xr1p inp cfp vss sky130_fd_pr__res_high_po_0p35 l=9.11 $ R1 10 kOhm, the lowest that the plan allows, for noise
xr1n inn cfn vss sky130_fd_pr__res_high_po_0p35 l=9.11

* CURRENT FOLLOWER
* The input node sits one PMOS source-gate drop above ground, at vcm. The
* input devices' n-wells are tied to vcm rather than to their sources, which
* sits at the same DC level, so the input node drives gm plus gmb, about 1.4
* times gm, for the same current and noise. Most of the input device's
* current comes from PMOS sources at the input node, so the class-AB pair and
* its replica idle at 2 and 0.6 uA and add little noise. One source copies the
* quiet reference, and the CMFB drives the other, so the R1 current that an IF
* common mode off vcm drives (0.9 uA at 10 mV) is taken there and never reaches
* the class-AB pair. Sense and replica devices share cascodes, so each replica
* sees its sense device's drain voltage. The replicas are cross-coupled, so the
* stage does not invert.
xm1cp dcp vss cfp vcm sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ own n-well on vcm, twelve 5 um fingers at 4 uA, as the three of the vcm replica at 1 uA
xscp cfp vpq sscp vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, a copy of the quiet reference
xrqp vdd sscp vss sky130_fd_pr__res_high_po_0p35 l=139
xsgp0 cfp cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB share, four copies of its load diode, 2 uA idle, 0 to 4 uA
xsgp1 cfp cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgp2 cfp cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgp3 cfp cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcp dcp vnbq sbcp vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 uA, wide for a low saturation voltage
xrbcp sbcp vss vss sky130_fd_pr__res_high_po_0p35 l=46 $ 0.2 V, as vnbq
xm2cp ycp dcp vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.7 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 0.6 uA idle, 40 uA peak, 12 um2 against 1/f noise
xk2cp cfp vcn ycp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, holds the same drain voltage as the replica's
xm4cp zcp fcp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 2 uA idle, 40 uA peak, short to halve its gate charge
xk4cp cfp vcp zcp zcp sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own n-well, as its bias diode
* Both plates of each battery are reset, so the stored voltage does not
* depend on the input that leaks past the mute while the pair is class A.
xrsdp dcp rstd vb2c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbcp dcp fcp sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ battery 3 pF, 10x the two gates at the peak
xlkcp fcp rstb vb4c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ PMOS half of the reset, since the NMOS alone barely conducts near 1 V; 1.68 um for 1 MOhm or less at ss, 1.62 V, 0 C
xrscp fcp rstd vb4c vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm2rp yrp dcp vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.7 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ replica of m2c
xk2rp xn vcn yrp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4rp zrp fcp vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ replica of m4c
xk4rp xn vcp zrp zrp sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmtp xp vcmfb stp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CMFB trim, 1 uA, degenerated against 1/f noise
xrtp stp vss vss sky130_fd_pr__res_high_po_0p35 l=150
xm1cn dcn vss cfn vcm sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xscn cfn vpq sscn vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrqn vdd sscn vss sky130_fd_pr__res_high_po_0p35 l=139
xsgn0 cfn cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgn1 cfn cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgn2 cfn cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsgn3 cfn cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbcn dcn vnbq sbcn vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrbcn sbcn vss vss sky130_fd_pr__res_high_po_0p35 l=46
xm2cn ycn dcn vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.7 ad=4.93 as=4.93 pd=34.58 ps=34.58
xk2cn cfn vcn ycn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4cn zcn fcn vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xk4cn cfn vcp zcn zcn sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsdn dcn rstd vb2c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbcn dcn fcn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xlkcn fcn rstb vb4c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrscn fcn rstd vb4c vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm2rn yrn dcn vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.7 ad=4.93 as=4.93 pd=34.58 ps=34.58
xk2rn xp vcn yrn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4rn zrn fcn vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xk4rn xp vcp zrn zrn sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmtn xn vcmfb stn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtn stn vss vss sky130_fd_pr__res_high_po_0p35 l=150

* GATE-CHARGE CANCELLATION
* The input device also supplies the charge of the class-AB gates, so the
* sensed current carries C d(dcp)/dt, which is as distorted as the gate
* swing. A follower copies dcp and drives an equal capacitor into the other
* output, which removes that current from the differential output and leaves
* a plain capacitor on xp and xn.
xpbfp dbp ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, since 1 uA lagged and cost 2 dB
xmbfp vss dcp dbp dbp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own n-well, short for the lowest source-gate drop at ss
xcxp dbp xp sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, best at tt, less than ff needs
xpbfn dbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbfn vss dcn dbn dbn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcxn dbn xn sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* R2 ARRAY
* Branches of 1.10 R1 and 11.6 R1 per side make up what the follower loses
* and, at 20 dB, the pole of R2 with the cancelling capacitors. They switch
* at the centre tap with their body on the tap. Each switch scales with its
* branch to keep Ron/R2 equal.
xr0p xp a0p vss sky130_fd_pr__res_high_po_0p35 l=10.0
xr0n xn a0n vss sky130_fd_pr__res_high_po_0p35 l=10.0
xs0p a0p g0d tap tap sky130_fd_pr__nfet_01v8 w=22.1 l=0.15 ad=6.41 as=6.41 pd=44.78 ps=44.78 $ Ron near 2 % of R2
xs0n a0n g0d tap tap sky130_fd_pr__nfet_01v8 w=22.1 l=0.15 ad=6.41 as=6.41 pd=44.78 ps=44.78
xr20p xp a20p vss sky130_fd_pr__res_high_po_0p35 l=115.6
xr20n xn a20n vss sky130_fd_pr__res_high_po_0p35 l=115.6
xs20p a20p g20d tap tap sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74
xs20n a20n g20d tap tap sky130_fd_pr__nfet_01v8 w=2.08 l=0.15 ad=0.60 as=0.60 pd=4.74 ps=4.74

* GAIN LINE DRIVERS
xg0an g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0ap g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg0bn g0d g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0bp g0d g0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg20an g20b g20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg20ap g20b g20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg20bn g20d g20b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg20bp g20d g20b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COMMON-MODE FEEDBACK
* The tap carries no DC, so it reads the R2 common mode directly. A rise in
* the tap-side current lowers xp and xn twice over: the trims sink more, and
* the input-node copies push more into cfp and cfn, which the replicas then
* take out of xp and xn. The copies hold the R2 common mode for -3 to +3 uA of
* common-mode R1 current. While the resets hold the class-AB gates only the
* trims act. The copies triple the loop gain, so the pair is degenerated and
* the tap capacitor has a series resistor: at 20 dB the R2 branch and the
* capacitance at xp and xn put a second pole near the crossover.
xcfa cma tap sca vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20 for CM accuracy
xrcfa sca cmt vss sky130_fd_pr__res_high_po_0p35 l=92 $ 100 kOhm, halves the pair's gm
xcfb cmb vxcm scb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcfb scb cmt vss sky130_fd_pr__res_high_po_0p35 l=92
xcfla cma cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcflb cmb cmb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcflc vcmfb cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the tap side
xcfd vcmfb vcmfb scfd vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA, trims are 2x
xrcfd scfd vss vss sky130_fd_pr__res_high_po_0p35 l=300
* The tap is a virtual ground for the signal, so its capacitor leaves the
* differential path alone.
xctap ztap vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF
xrz tap ztap vss sky130_fd_pr__res_high_po_0p35 l=27.5 $ 30 kOhm, a zero near 1.3 MHz
* vxcm comes from a divider of about 0.5 MOhm shared by all stages. The
* pair's gate capacitance kicked it by 4 mV on every common-mode step, and
* the stage followed its own kick, so the reference is held locally.
xcxcm vxcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 25x the pair's gate
xcft cmt vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA tail
xpdcm vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdcg cma en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VOLTAGE FOLLOWER
* The input is level-shifted onto a quasi-floating gate held at fvb, so the
* output common mode is fvb plus one PMOS source-gate drop. The input device
* is short for its low threshold, which moves 0.3 V between ss and ff, so fvb
* comes from a replica of it whose source a loop holds one degenerated NMOS
* gate-source drop above ground. That keeps the output between 0.83 and 1.05 V
* over the corners and fvb near 0.25 V, so at full swing the gate does not
* fall below -0.2 V, where the off reset switch would start to conduct and
* pump it up. The follower's drain is folded into a node at 0.3 V, low enough
* for the output to fall to 0.45 V at ss and high enough for a degenerated,
* quiet sink.
xpfv fvb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, a bias line only
xpfr sfr ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfr vss fvb sfr sfr sky130_fd_pr__pfet_01v8 w=10 l=0.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of m1v at a quarter of its current
xnfr fvb sfr sfv vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds sfr one gate-source drop up
xrfr sfv vss vss sky130_fd_pr__res_high_po_0p35 l=290 $ 0.15 V, for the output near 0.9 V
xcfv fvb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole of the fvb loop
xclsp xp fvp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ level shift, 0.5 pF
xclsn xn fvn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xlkvp fvp scp fvb scp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ leakage bias, off; gate and own n-well on scp, 0.35 V under vdd, since fvp dips below ground when the R2 node clips
xlkvn fvn scp fvb scp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsvp fvp rstd fvb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrsvn fvn rstd fvb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1vp dvp fvp outp outp sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own n-well, 2 uA in weak inversion, L 0.2 for a gm/gds near 20
xm1vn dvn fvn outn outn sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmsvp dvp vnbq ssvp vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3 uA, 2 uA through the follower, wide for its saturation voltage
xrmvp ssvp vss vss sky130_fd_pr__res_high_po_0p35 l=62 $ 0.2 V as vnbq, against its noise
xmsvn dvn vnbq ssvn vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrmvn ssvn vss vss sky130_fd_pr__res_high_po_0p35 l=62
xmcvp evp vcg dvp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folding device, 1 uA
xmcvn evn vcg dvn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpvp evp ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpvn evn ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2vp outp evp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.3 uA idle, 15 uA peak
xm2vn outn evn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4vp outp fop vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 3.6 uA idle, class AB
xm4vn outn fon vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xcbvp evp fop sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ battery 0.5 pF
xcbvn evn fon sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xlkop fop rstb vb4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ PMOS half of the reset, since the NMOS alone barely conducts near 1 V; 1.68 um for 1 MOhm or less at ss, 1.62 V, 0 C
xlkon fon rstb vb4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrsop fop rstd vb4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrson fon rstd vb4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* Miller compensation, 0.25 pF with a 50 kOhm nulling resistor
xccvp evp rcvp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrcvp rcvp outp vss sky130_fd_pr__res_high_po_0p35 l=49.29
xccvn evn rcvn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrcvn rcvn outn vss sky130_fd_pr__res_high_po_0p35 l=49.29

.ends sulag_stage1
