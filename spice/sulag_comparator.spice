.subckt sulag_comparator inp inn out en ib vdd vss

* BIAS
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 0.25 uA, gm/ID 8 for mirror accuracy
xpn nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit into the NMOS diode
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit 0.25 uA, gm/ID 13

* PREAMPLIFIER
xm1 d1 inp cs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 20, 16 um2 for 0.8 mV offset per device
xm2 d2 inn cs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches m1
xt0 cs nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, 0.5 uA in all
xt1 cs nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xrl1 vdd d1 vss sky130_fd_pr__res_high_po w=0.35 l=1800 $ 1.8 MOhm, gain 13, drains stay above the sources at 1.3 V input
xrl2 vdd d2 vss sky130_fd_pr__res_high_po w=0.35 l=1800 $ matches rl1

* HYSTERESIS
xh0 hs nb hs1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units in series give 60 nA, 22 mV of hysteresis
xh1 hs1 nb hs2 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit
xh2 hs2 nb hs3 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit
xh3 hs3 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series unit
xha d1 o1 hs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering switch
xhb d2 o2 hs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steering switch
xchs hs vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF takes the channel charge that the sink's stack gives hs as nb rises, which lifted hs 1.1 V over vdd at ff

* SECOND STAGE
xq1 p1 d1 cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its offset divides by the preamplifier gain
xq2 p2 d2 cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches q1
xqt cs2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 0.25 uA
xccs cs2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, as on hs; the tail's gate charge lifted cs2 0.2 V over vdd at ff
xqp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 13, fast mirror
xqp2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches qp1
xqp3 x p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x up
xqp4 n1 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into the NMOS mirror
xqn1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
xqn2 x n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x down, rail to rail

* OUTPUT
xi1n o1 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xi1p o1 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 against off-state leakage
xi2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xi2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 against off-state leakage
xi3n out o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xi3p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 against off-state leakage

* POWER-DOWN
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.35 against off-state leakage
xoib ib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xox x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage, out low when off
xop1 p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xop2 p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, L 0.35 against leakage
xonb nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
xon1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down
.ends
