SULAG full-swing step at the signal crest, code 0

.include $ROOT/spice/sulag_core.spice

.param amp=0.9 t0=3u edge=5n hold=400n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vrst rst 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vmute mute 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vdis discharge 0 0

* GAIN LINES AT CODE 0
vs1g0 s1_g0 0 {vdd}
vs1g20 s1_g20 0 0
vs2g0 s2_g0 0 {vdd}
vs2g10 s2_g10 0 0
vs2g20 s2_g20 0 0
vs3g0 s3_g0 0 {vdd}
vs3g10 s3_g10 0 0
vs3g20 s3_g20 0 0

* IF SOURCE
* The 500 kHz IF is switched on at its crest and held there for 400 ns
* before it goes on, so every stage steps from idle to its full-swing peak
* within one edge and then sits at that peak long enough for its loops to
* settle or ring. 0.9 V at the source gives about 0.8 V at stage 1's output
* behind the 1 kOhm source. The circuit is symmetric, so the negative crest
* is the mirror image of this one.
bsigp sp vcm v = {amp / 2} * min(max((time - t0) / edge, 0), 1) * cos(2 * pi * 500k * max(time - t0 - hold, 0))
bsign sn vcm v = {-amp / 2} * min(max((time - t0) / edge, 0), 1) * cos(2 * pi * 500k * max(time - t0 - hold, 0))
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst rst rst discharge above_high below_low vdd vdd vdd vdd vdd vdd 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.xstage1.cfp) v(xdut.xstage1.cfn) v(xdut.xstage2.cfp) v(xdut.xstage2.cfn)
+ v(xdut.xstage3.cfp) v(xdut.xstage3.cfn)
* The 0.5 ns limit keeps 16 points in each period of ringing near 120 MHz,
* where the current follower crosses unity at the peak.
tran 0.1n 3.5u 2.9u 0.5n
let in = v(sp) - v(sn)
let out1 = v(xdut.o1p) - v(xdut.o1n)
let out2 = v(xdut.o2p) - v(xdut.o2n)
let out3 = v(outp) - v(outn)
let cf1 = v(xdut.xstage1.cfp) - v(xdut.xstage1.cfn)
let cf2 = v(xdut.xstage2.cfp) - v(xdut.xstage2.cfn)
let cf3 = v(xdut.xstage3.cfp) - v(xdut.xstage3.cfn)
wrdata step.dat in out1 out2 out3 cf1 cf2 cf3
.endc

.end
