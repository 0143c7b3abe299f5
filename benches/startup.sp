SULAG bias start-up from a ramped supply

.include $ROOT/spice/sulag_core.spice

.param trel=20u

* SUPPLIES
* Every supply ramps from 0 in 10 us. Each block has its own source, so its
* current can be read. The gain lines for code 0 follow the ramp.
vstage1 vdd_stage1 0 pwl(0 0 10u {vdd})
vstage2 vdd_stage2 0 pwl(0 0 10u {vdd})
vstage3 vdd_stage3 0 pwl(0 0 10u {vdd})
vdetector vdd_detector 0 pwl(0 0 10u {vdd})
vcomparator vdd_comparator 0 pwl(0 0 10u {vdd})
vbias vdd_bias 0 pwl(0 0 10u {vdd})
vlogic logic 0 pwl(0 0 10u {vdd})

* CONTROL
* Bias is released at trel with the resets and the mute still closed, as the
* controller holds them for its 10 bias cycles.
ven en 0 pwl(0 0 {trel} 0 {trel+2n} {vdd})
iref vdd_bias iref pwl(0 0 {trel} 0 {trel+2n} 1u)
rrst rst logic 1
rmute mute logic 1
rdis discharge logic 1

* QUIET SOURCE
rsp vcm inp 1k
rsn vcm inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en logic 0 logic 0 0 logic 0 0
+ mute rst rst rst discharge above_high below_low
+ vdd_stage1 vdd_stage2 vdd_stage3 vdd_detector vdd_comparator vdd_bias 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vstage1) i(vstage2) i(vstage3) i(vdetector) i(vcomparator) i(vbias)
+ v(inp) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(outp) v(outn)
+ v(xdut.xstage1.xp) v(xdut.xstage1.xn) v(xdut.xstage2.xp) v(xdut.xstage2.xn)
+ v(xdut.xstage3.xp) v(xdut.xstage3.xn) v(xdut.xstage1.cfp) v(xdut.xstage2.cfp)
+ v(xdut.xstage2.acp) v(xdut.xstage3.cfp) v(xdut.xstage3.acp) v(xdut.vxcm)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.ibdet) v(xdut.ibch) v(xdut.ibcl)
tran 10n 40u 0 20n
let stage1 = -i(vstage1)
let stage2 = -i(vstage2)
let stage3 = -i(vstage3)
let detector = -i(vdetector)
let comparator = -i(vcomparator)
let bias = -i(vbias)
let out1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
let out2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
let out3 = (v(outp) + v(outn)) / 2
let r2cm1 = (v(xdut.xstage1.xp) + v(xdut.xstage1.xn)) / 2
let r2cm2 = (v(xdut.xstage2.xp) + v(xdut.xstage2.xn)) / 2
let r2cm3 = (v(xdut.xstage3.xp) + v(xdut.xstage3.xn)) / 2
let r1_stage1 = (v(inp) - v(xdut.xstage1.cfp)) / 12k
let r1_stage2 = (v(xdut.xstage2.acp) - v(xdut.xstage2.cfp)) / 50k
let r1_stage3 = (v(xdut.xstage3.acp) - v(xdut.xstage3.cfp)) / 50k
wrdata startup.dat stage1 stage2 stage3 detector comparator bias out1 out2 out3
+ r2cm1 r2cm2 r2cm3 r1_stage1 r1_stage2 r1_stage3 v(xdut.vxcm)
+ v(xdut.ib1) v(xdut.ib2) v(xdut.ib3) v(xdut.ibdet) v(xdut.ibch) v(xdut.ibcl)
.endc

.end
