.subckt sulag_stage inp inn outp outn g0 g10 g20 rst en ib vxcm vdd vss

* LOCAL BIAS
* ib is sunk by sulag_bias (1 uA). Every current below is a copy of it, made
* from repeated unit devices (PMOS 2/1 and NMOS 4/2 at 0.5 uA), because the
* narrow devices of this kit do not scale with width.
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
xpb2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbn vnb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink reference
xpbk vcg ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xnk vcg vcg skb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the folding device
xrkb skb vss vss sky130_fd_pr__res_high_po_0p35 l=295.7 $ 0.15 V under the folding device and the cascodes
xnkp vcp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
xpkp vcp vcp skp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ replica of the PMOS cascodes at their idle density
xrkp vdd skp vss sky130_fd_pr__res_high_po_0p35 l=492.9 $ 0.25 V over the PMOS cascodes
* The current follower's battery reference carries two units, since its
* battery swings from 1.8 V in power-down to about 0.5 V at the wake, and
* one unit took most of the 10 us start-up.
xp3c vb4c vb4c vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ current follower class-AB reference at 1 uA
xn3c vb4c vnb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units
xp3 vb4 vb4 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ voltage follower class-AB reference
xn3 vb4 vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* POWER-DOWN
xinven enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ L 0.35 keeps idle leakage low
xpdib ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdnb vnb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdvc vcg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdb4c vb4c en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdb4 vb4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpddp dbp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the cancellation follower's own n-well, left floating in power-down, sat 0.23 V under ground at ff
xpddn dbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdop outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdon outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET DRIVER
xrs1n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs1p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrs2n rstd rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs2p rstd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT COUPLING
* 32 pF with R1 puts the corner at 100 kHz, so an upstream DC step dies in about 10 us.
xcinp inp acp sky130_fd_pr__cap_mim_m3_1 w=80 l=200
xcinn inn acn sky130_fd_pr__cap_mim_m3_1 w=80 l=200
xr1p acp cfp vss sky130_fd_pr__res_high_po_0p35 l=49.29 $ R1 50 kOhm
xr1n acn cfn vss sky130_fd_pr__res_high_po_0p35 l=49.29
* While the stage is reset, the coupling capacitors charge from a replica of
* the input node instead of through R1, because the upstream output common
* mode rises by 1 V at the wake and its charging current, mirrored into R2,
* held the R2 common mode at ground for several microseconds. The replica's
* current flows only during the reset. The upstream level still rises for
* most of the bias phase, and any of its charging current left in R1 reaches
* R2, where the CMFB can only sink, so the R2 common mode stays low until the
* reset opens and the follower gates store its rise. The wide switches keep
* R1's share of that current small.
xppx spx ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 8 uA, since 16 uA cost 2.7 dB of THD after a wake-up
xspx vpx rstb spx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on during the reset only
xpcx vss vss vpx vpx sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ own n-well, at the density of m1c, so the charging current moves it little
xsanp acp rstd vpx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the charging current drops little across it
xsapp acp rstb vpx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsann acn rstd vpx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsapn acn rstb vpx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CURRENT FOLLOWER
* The input node sits one PMOS source-gate drop above ground. The replicas are
* cross-coupled, so the stage does not invert. Sense and replica devices have
* cascodes on the same gates, so their drains sit at the same voltage while
* the R2 nodes swing.
xm1cp dcp vss cfp cfp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own n-well, 1 uA, small to keep the input node fast
xm1cn dcn vss cfn cfn sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The sink's noise current reaches the R2 node in full, so each unit copies
* the degenerated folding replica (0.15 V) instead of the plain sink reference.
xmbcp dcp vcg sbcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 1 uA
xrbcp sbcp vss vss sky130_fd_pr__res_high_po_0p35 l=295.7
xmbcp2 dcp vcg sbcp2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbcp2 sbcp2 vss vss sky130_fd_pr__res_high_po_0p35 l=295.7
xmbcn dcn vcg sbcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbcn sbcn vss vss sky130_fd_pr__res_high_po_0p35 l=295.7
xmbcn2 dcn vcg sbcn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbcn2 sbcn2 vss vss sky130_fd_pr__res_high_po_0p35 l=295.7
xm2cp k2cp dcp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA idle, 9 uA peak, short for a light gate
xm2cn k2cn dcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2cp cfp vcg k2cp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the drain of m2c near 0.2 V, lower at the peak
xk2cn cfn vcg k2cn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4cp k4cp fcp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 1.5 uA idle, class AB
xm4cn k4cn fcn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xk4cp cfp vcp k4cp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ holds the drain of m4c 0.25 V under the supply
xk4cn cfn vcp k4cn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcbcp dcp fcp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ battery 1 pF, 17x the two gates it drives
xcbcn dcn fcn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlkcp fcp rstb vb4c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ PMOS half of the reset, since the NMOS alone barely conducts near 1 V; 1.68 um for 1 MOhm or less at ss, 1.62 V, 0 C
xlkcn fcn rstb vb4c vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrscp fcp rstd vb4c vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrscn fcn rstd vb4c vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xm2rp k2rp dcp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of m2c
xm2rn k2rn dcn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2rp xn vcg k2rp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same gate and size as the sense cascode
xk2rn xp vcg k2rn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4rp k4rp fcp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ replica of m4c
xm4rn k4rn fcn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xk4rp xn vcp k4rp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same gate and size as the sense cascode
xk4rn xp vcp k4rn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmtp ktp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ CMFB trim, two units, 1 uA
xmtp2 ktp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xktp xp vcg ktp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, so the trim does not load R2
xmtn ktn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn2 ktn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xktn xn vcg ktn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwxp xp vss 20f $ wire load
cwxn xn vss 20f $ wire load

* GATE-CHARGE CANCELLATION
* The current that charges dcp (the class-AB gates through the battery, the
* sinks' and replicas' drains and gates) passes through the input device, so
* the replicas miss it, and it is as distorted as the dcp swing. A follower
* copies dcp and drives an equal capacitor into the other R2 node, which
* removes that current from the differential output. At 10 and 20 dB the
* capacitor would load R2 into a pole near the IF (2 dB lost at 20 dB), and
* the gate current is small there, so a switch cuts it off. While it is
* off, an NMOS shorts the capacitor, since its floating plate followed a
* clipped R2 node up to 0.8 V under ground.
xpbfp dbp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 1 uA
xpbfp2 dbp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbfp vss dcp dbp dbp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own n-well, short for the lowest source-gate drop at ss
xsxp dbp g0b cxp dbp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0 dB only, own n-well on the follower, since a well on vdd put 1.4 dB of junction lag into the cancellation at ff
xcxp cxp xp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, ss wants 0.22 pF and ff more, so the worst corners are even
xhxp cxp g0b xp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ shorts the capacitor while off, so cxp stays with xp inside the rails
xpbfn dbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbfn2 dbn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbfn vss dcn dbn dbn sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsxn dbn g0b cxn dbn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcxn cxn xn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xhxn cxn g0b xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* R2 ARRAY
* Branches of 1.09 R1, 3.44 R1 and 10.9 R1 per side, which make up what
* the follower and the R2 loading lose. The 0 and 10 dB switches scale with
* their branches to keep Ron/R2 equal. The 20 dB switch is as wide as the
* 10 dB one, because at 0.47 um its threshold spread is about 50 mV and at ss
* one side's Ron reached a fifth of R2, which left the two sides' gains 26 %
* apart.
* An on switch has its isolated p-well on the tap, so the common mode does not
* raise its threshold at ss. An off switch has its well at vss, because its
* drain follows the R2 node down to 0.45 V under the tap, and a well left on
* the tap forward-biases that junction at 70 C (-41 dBc at ff, 20 dB).
xr0p xp a0p vss sky130_fd_pr__res_high_po_0p35 l=53.69
xr0n xn a0n vss sky130_fd_pr__res_high_po_0p35 l=53.69
xs0p a0p g0d tap bw0 sky130_fd_pr__nfet_01v8 w=4.51 l=0.15 ad=1.308 as=1.308 pd=9.6 ps=9.6 $ Ron near 2 % of R2
xs0n a0n g0d tap bw0 sky130_fd_pr__nfet_01v8 w=4.51 l=0.15 ad=1.308 as=1.308 pd=9.6 ps=9.6
xr10p xp a10p vss sky130_fd_pr__res_high_po_0p35 l=171.7
xr10n xn a10n vss sky130_fd_pr__res_high_po_0p35 l=171.7
xs10p a10p g10d tap bw10 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42 $ scaled with its branch
xs10n a10n g10d tap bw10 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42
xr20p xp a20p vss sky130_fd_pr__res_high_po_0p35 l=551.7 $ 7 kOhm longer for the wider switch
xr20n xn a20n vss sky130_fd_pr__res_high_po_0p35 l=551.7
xs20p a20p g20d tap bw20 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42 $ as wide as the 10 dB switch for matching
xs20n a20n g20d tap bw20 sky130_fd_pr__nfet_01v8 w=1.42 l=0.15 ad=0.412 as=0.412 pd=3.42 ps=3.42

* SWITCH WELLS
xw0t bw0 g0d tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ well to the tap while on, minimum size, no DC
xw0s bw0 g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ well to vss while off
xw10t bw10 g10d tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw10s bw10 g10b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw20t bw20 g20d tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw20s bw20 g20b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GAIN LINE DRIVERS
xg0an g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0ap g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg0bn g0d g0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0bp g0d g0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg10an g10b g10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg10ap g10b g10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg10bn g10d g10b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg10bp g10d g10b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg20an g20b g20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg20ap g20b g20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg20bn g20d g20b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg20bp g20d g20b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COMMON-MODE FEEDBACK
* The tap carries no DC, so it reads the R2 common mode directly. Both loads
* are diodes, which leaves the tap capacitor as the loop's one slow pole.
xcfa cma tap cmt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20 for CM accuracy
xcfb cmb vxcm cmt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcfla cma cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcflb cmb cmb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcflc vcmfb cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the tap side twice
xcflc2 vcmfb cma vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcfd vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA, trims are 2x
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF
xcft cmt vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA tail
xpdcm vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VOLTAGE FOLLOWER
* The input is level-shifted onto a quasi-floating gate held at fvb. fvb is
* one replica source-gate drop below a point 0.75 V under the supply, so the
* output common mode tracks vdd and not the PMOS threshold.
xrfv vdd fvs vss sky130_fd_pr__res_high_po_0p35 l=739.3 $ 0.75 V at 1 uA
xm1x k1x fvb fvs fvs sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of m1v at 1 uA
xm1xk fvb fvb k1x fvs sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ its self-cascode, so the drop matches
xnfv fvb vnb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, since at 0.5 uA the level-shift charge held fvb for 2 us at the wake
* While the gates are reset, a clipped R2 common mode kicks fvb through the
* level-shift capacitors. The replica undoes a downward kick at once but the
* 1 uA sink an upward one only slowly, so fvb rose to 0.6 V at ss and the
* gates stored that offset.
xcfvb fvb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, more slows the wake at ff
xclsp xp fvp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ level shift, 0.5 pF
xclsn xn fvn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xlkvp fvp skp fvb skp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leakage bias, off; gate and own n-well on skp, 0.25 V under vdd, since fvp dips below ground when the R2 node clips, and a well on fvs let the clipped gate forward-bias it and shifted the gate 190 mV
xlkvn fvn skp fvb skp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsvp fvp rstd fvb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsvn fvn rstd fvb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1vp k1p fvp outp outp sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ own n-well, 2.5 uA, short for its low threshold
xm1vn k1n fvn outn outn sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1kp dvp fvp k1p outp sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ self-cascode, holds the drain of m1v about 50 mV under the output
xm1kn dvn fvn k1n outn sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmsvp dvp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ seven units, 3.5 uA
xmsvp2 dvp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvp3 dvp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvp4 dvp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvp5 dvp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvp6 dvp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvp7 dvp vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvn dvn vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvn2 dvn vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvn3 dvn vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvn4 dvn vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvn5 dvn vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvn6 dvn vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsvn7 dvn vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcvp evp vcg dvp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folding device, two units, 1 uA
xmcvp2 evp vcg dvp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcvn evn vcg dvn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcvn2 evn vcg dvn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpvp evp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 1 uA
xmpvp2 evp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpvn evn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpvn2 evn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2vp outp evp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA idle, 10 uA peak
xm2vn outn evn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4vp outp fop vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 3.5 uA idle, class AB, 10 uA at 0.1 V
xm4vn outn fon vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 ad=20.3 as=20.3 pd=140.58 ps=140.58
xcbvp evp fop sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ battery 1 pF
xcbvn evn fon sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xlkop fop rstb vb4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ PMOS half of the reset, since the NMOS alone barely conducts near 1 V; 1.68 um for 1 MOhm or less at ss, 1.62 V, 0 C
xlkon fon rstb vb4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrsop fop rstd vb4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrson fon rstd vb4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xccvp evp rcvp sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ Miller capacitor, 0.35 pF for 45 deg at 10 dB, ff
xrcvp rcvp outp vss sky130_fd_pr__res_high_po_0p35 l=69 $ nulling resistor, 70 kOhm
xccvn evn rcvn sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrcvn rcvn outn vss sky130_fd_pr__res_high_po_0p35 l=69
cwop outp vss 20f $ wire load
cwon outn vss 20f $ wire load

.ends sulag_stage
