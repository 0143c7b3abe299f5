.subckt sulag_detector inp inn det base discharge en ib vdd vss

* BIAS
xpb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 0.25 uA, gm/ID 10 keeps the mirrors in strong inversion
xpb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, ib_det is two units
xpn0 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit into the NMOS diode
xpn1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit into the NMOS diode
xnb0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit 0.25 uA, gm/ID 20 so the tails need only 0.1 V
xnb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xpv vb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 0.25 uA for the input bias
xrv vb vbx vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kOhm lifts vb 75 mV for tail headroom
xnv vbx vbx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 15, sits above the input pair Vgs so vb tracks it
xcv vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ quiets vb
xcib ib vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps charger edges off the PMOS bias
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps crest steps at the tails off the NMOS bias

* INPUT COUPLING
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, a light load on the stage output
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
xrp0 gp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ 6.8 MOhm in four, corner 34 kHz at tt and 42 kHz at ff
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrp2 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrp3 rp3 vb vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrn0 gn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ 6.8 MOhm in four, corner 34 kHz at tt and 42 kHz at ff
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrn2 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrn3 rn3 vb vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread

* PEAK LOOP
* The charger only sources, so the loop holds the crest of the larger input and the
* divider droops det toward base.
xm1 oa gp cs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 24, 16 um2 for 0.8 mV offset
xm2 oa gn cs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches m1, the two give the full-wave maximum
xm3 ob tap cs vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feedback side, matches m1
xmt0 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, 1 uA in all
xmt1 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xmt2 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xmt3 cs nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xrla vdd oa vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, gain 10 ahead of the second stage
xrlb vdd ob vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm
xq1 go ob cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 21, fast decision at the crest
xq2 vdd oa cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches q1
xqt0 cs2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage tail unit, 1 uA in all
xqt1 cs2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage tail unit
xqt2 cs2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage tail unit
xqt3 cs2 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage tail unit
xqp0 go ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the second-stage tail, so go rests high
xqp1 go ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
xcd go go sd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ catches go near threshold so the charger turns off fast
xrsd vdd sd vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm makes the charger gain grow with the error
xch0 det go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charger, mirrors cd, L 1 for the supply leakage rule
xch1 det go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charger unit
xchold det vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF hold capacitor
xra0 det ra1 vss sky130_fd_pr__res_high_po w=0.35 l=1200 $ upper leg 2.4 MOhm, beta 0.7 so k is near 0.56
xra1 ra1 tap vss sky130_fd_pr__res_high_po w=0.35 l=1200 $ upper leg
xrb0 tap rb1 vss sky130_fd_pr__res_high_po w=0.35 l=1400 $ lower leg 5.6 MOhm, 8 MOhm on 5 pF droops at 42 us
xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=1400 $ lower leg
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=1400 $ lower leg
xrb3 rb3 base vss sky130_fd_pr__res_high_po w=0.35 l=1400 $ lower leg
xca det tap sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ carries fast steps of det to the tap
xcb tap base sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ trims the fast tap ratio so a quick charge neither overshoots nor stalls

* REPLICA
* The peak loop amplifier with its inputs at vb, closed on base, so base carries the
* same offsets as det at zero signal.
xm1r gr vb csr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches m1
xm2r gr vss csr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches m2, held off as a crest leaves one side on
xm3r dr base csr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches m3
xmtr0 csr nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit as in the peak loop
xmtr1 csr nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit as in the peak loop
xmtr2 csr nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit as in the peak loop
xmtr3 csr nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit as in the peak loop
xmpd dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 8, mirror adds 0.6 mV offset
xmpm gr dr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches mpd
xswr chr gr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output device, gm 17 uS at 1.25 uA
xlr0 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ caps the output at 3 uA
xlr1 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr2 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr3 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr4 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr5 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr6 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr7 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr8 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr9 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr10 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xlr11 base ib chr vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit unit
xpd0 base nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down unit, 1.5 uA takes the ladder current and slews base at start-up
xpd1 base nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down unit
xpd2 base nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down unit
xpd3 base nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down unit
xpd4 base nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down unit
xpd5 base nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pull-down unit
xcm gr cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ Miller capacitor, 58 to 62 degrees of margin
xrz cz base vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kOhm puts the zero in the left half-plane
xcbase base vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds base against comparator kickback, small for a fast start

* DISCHARGE
* The peak loop keeps running while the sink pulls det down, so det stops at the present
* peak, or at base when there is no signal.
xpdd nd ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, the sink has its own bias so its switching stays off nb
xndd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for the sink
xds det discharge ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small against the sink
xdn0 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit, 3 uA in all empties 0.45 V within 0.8 us
xdn1 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn2 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn3 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn4 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn5 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn6 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn7 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn8 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn9 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn10 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit
xdn11 ns nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink unit

* POWER-DOWN
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 against off-state leakage
xoib ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xogo go en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xogr gr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xodr dr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xonb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xond nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xovb vb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xodet det enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xobase base enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
.ends
