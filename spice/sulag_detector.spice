.subckt sulag_detector inp inn det base discharge mute en ib vdd vss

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
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, a light load on the stage output
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xcsp gp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ with the gate, 0.42 of the output reaches gp
xcsn gn vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ matches xcsp
xrp0 gp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ 6.8 MOhm in four, corner 47 kHz at tt
xrp1 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrp2 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrp3 rp3 vb vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrn0 gn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ 6.8 MOhm in four
xrn1 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrn2 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread
xrn3 rn3 vb vss sky130_fd_pr__res_high_po w=0.35 l=1700 $ split so the line capacitance is spread

* INPUT PRESET
* While the chain is muted the gates are held at vb, so the 6.8 MOhm lines need not
* charge them from power-down, which took until 10 us after en at ss.
xsgpn gp mute vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 1 MOhm at worst is 0.6 us on the gate
xsgpp gp muteb vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PMOS half, gp near 0.7 V leaves the NMOS weak at ss
xsgnn gn mute vb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the p side
xsgnp gn muteb vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches the p side
xmun muteb mute vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xmup muteb mute vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 against off-state leakage

* PEAK LOOPS
* One loop for each side, so that the crest of one side is held with the other side's
* input device out of the way. The chargers only source, so det holds the larger crest,
* and the divider droops det toward base. The tap carries the midpoint of the outputs,
* so each side is held against the midpoint and not against its own average.
xmpi oap gp csp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 24, 16 um2 for 0.8 mV offset
xmpf obp tap csp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feedback side, matches the input device
xmpt0 csp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit, 0.5 uA in all
xmpt1 csp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit
xrpa vdd oap vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm, gain 12 ahead of the second stage
xrpb vdd obp vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm
xqp1 gop obp cs2p vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast decision at the crest
xqp2 vdd oap cs2p vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the other half
xqpt0 cs2p nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage tail unit, 0.5 uA in all
xqpt1 cs2p nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second-stage tail unit
xqpp gop ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the second-stage tail, so go rests high
xcdp gop gop sdp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ catches go near threshold so the charger turns off fast
xrsdp vdd sdp vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm makes the charger gain grow with the error
xchp0 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charger, eight units mirror cd, L 1 for the supply leakage rule
xchp1 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charger unit
xchp2 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charger unit
xchp3 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charger unit
xchp4 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four more than the first cut, so det is back at the crest before the controller reads it
xchp5 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp6 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp7 det gop vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xmni oan gn csn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnf obn tap csn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnt0 csn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnt1 csn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrna vdd oan vss sky130_fd_pr__res_high_po w=0.35 l=2000
xrnb vdd obn vss sky130_fd_pr__res_high_po w=0.35 l=2000
xqn1 gon obn cs2n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn2 vdd oan cs2n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqnt0 cs2n nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqnt1 cs2n nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqnp gon ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdn gon gon sdn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsdn vdd sdn vss sky130_fd_pr__res_high_po w=0.35 l=200
xchn0 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn1 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn2 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn3 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn4 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn5 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn6 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn7 det gon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xchold det vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF hold capacitor
xra0 det ra1 vss sky130_fd_pr__res_high_po w=0.35 l=679 $ upper leg 2.72 MOhm, beta 0.348 so k is near 0.55
xra1 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=679 $ upper leg
xra2 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=679 $ upper leg
xra3 ra3 tap vss sky130_fd_pr__res_high_po w=0.35 l=679 $ upper leg
xrb0 tap rb1 vss sky130_fd_pr__res_high_po w=0.35 l=362.5 $ lower leg 1.45 MOhm, 4.2 MOhm on 5 pF droops at 21 us so a release step comes well inside a plateau
xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=362.5 $ lower leg
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=362.5 $ lower leg
xrb3 rb3 base vss sky130_fd_pr__res_high_po w=0.35 l=362.5 $ lower leg
xca det tap sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ 0.72 pF, the fast tap ratio over the divider's against the peak loops' delay on a rise; a fall leaves the tap low, hence the long hold after a step down
xcmp inp mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ each output reaches the tap with half its share at gp, so a common-mode shift cancels at the crest
xcmn inn mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcmp
xrm mid tap vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, keeps supply-edge steps of the outputs from reaching the tap at once

* REPLICA
* A peak loop amplifier with its input at vb, closed on base, so base carries the
* same offsets as det at zero signal.
xm1r gr vb csr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the input devices
xm3r dr base csr vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the feedback devices
xmtr0 csr nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit as in the peak loops
xmtr1 csr nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail unit as in the peak loops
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
xogop gop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xogon gon en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xogr gr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xodr dr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xonb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xond nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xovb vb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xodet det enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xobase base enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
.ends
