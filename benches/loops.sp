SULAG follower and common-mode loop damping at every code

.include $ROOT/spice/sulag_core.spice

.param code=0 step=1u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vmute mute 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
vdis discharge 0 0

* GAIN LINES
vs1g0 s1_g0 0 {code < 5 ? vdd : 0}
vs1g20 s1_g20 0 {code >= 5 ? vdd : 0}
vs2g0 s2_g0 0 {code <= 2 ? vdd : 0}
vs2g10 s2_g10 0 {(code == 3 || code == 5) ? vdd : 0}
vs2g20 s2_g20 0 {(code == 4 || code == 6) ? vdd : 0}
vs3g0 s3_g0 0 {code == 0 ? vdd : 0}
vs3g10 s3_g10 0 {code == 1 ? vdd : 0}
vs3g20 s3_g20 0 {code >= 2 ? vdd : 0}

* QUIET SOURCE
rsp vcm inp 1k
rsn vcm inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst rst rst discharge above_high below_low vdd vdd vdd vdd vdd vdd 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

* STEP INJECTIONS
* Each loop gets a small current step at one of its own nodes, 3 us apart
* from 8 us: the follower outputs and the current-follower inputs
* differentially, the R2 nodes in common mode. The last stage comes first,
* so no step reaches a stage that is measured later. Inner nodes are reached
* by their hierarchical names.
.param tvf3=8u tcm3=11u tcf3=14u tvf2=17u tcm2=20u tcf2=23u tvf1=26u tcm1=29u tcf1=32u
ivf3p 0 outp pwl(0 0 {tvf3} 0 {tvf3+1n} {step} {tvf3+1.5u} {step} {tvf3+1.501u} 0)
ivf3n outn 0 pwl(0 0 {tvf3} 0 {tvf3+1n} {step} {tvf3+1.5u} {step} {tvf3+1.501u} 0)
icm3p 0 xdut.xstage3.xp pwl(0 0 {tcm3} 0 {tcm3+1n} {step/5} {tcm3+1.5u} {step/5} {tcm3+1.501u} 0)
icm3n 0 xdut.xstage3.xn pwl(0 0 {tcm3} 0 {tcm3+1n} {step/5} {tcm3+1.5u} {step/5} {tcm3+1.501u} 0)
icf3p 0 xdut.xstage3.cfp pwl(0 0 {tcf3} 0 {tcf3+1n} {step/10} {tcf3+1.5u} {step/10} {tcf3+1.501u} 0)
icf3n xdut.xstage3.cfn 0 pwl(0 0 {tcf3} 0 {tcf3+1n} {step/10} {tcf3+1.5u} {step/10} {tcf3+1.501u} 0)
ivf2p 0 xdut.o2p pwl(0 0 {tvf2} 0 {tvf2+1n} {step} {tvf2+1.5u} {step} {tvf2+1.501u} 0)
ivf2n xdut.o2n 0 pwl(0 0 {tvf2} 0 {tvf2+1n} {step} {tvf2+1.5u} {step} {tvf2+1.501u} 0)
icm2p 0 xdut.xstage2.xp pwl(0 0 {tcm2} 0 {tcm2+1n} {step/5} {tcm2+1.5u} {step/5} {tcm2+1.501u} 0)
icm2n 0 xdut.xstage2.xn pwl(0 0 {tcm2} 0 {tcm2+1n} {step/5} {tcm2+1.5u} {step/5} {tcm2+1.501u} 0)
icf2p 0 xdut.xstage2.cfp pwl(0 0 {tcf2} 0 {tcf2+1n} {step/10} {tcf2+1.5u} {step/10} {tcf2+1.501u} 0)
icf2n xdut.xstage2.cfn 0 pwl(0 0 {tcf2} 0 {tcf2+1n} {step/10} {tcf2+1.5u} {step/10} {tcf2+1.501u} 0)
ivf1p 0 xdut.o1p pwl(0 0 {tvf1} 0 {tvf1+1n} {step} {tvf1+1.5u} {step} {tvf1+1.501u} 0)
ivf1n xdut.o1n 0 pwl(0 0 {tvf1} 0 {tvf1+1n} {step} {tvf1+1.5u} {step} {tvf1+1.501u} 0)
icm1p 0 xdut.xstage1.xp pwl(0 0 {tcm1} 0 {tcm1+1n} {step/5} {tcm1+1.5u} {step/5} {tcm1+1.501u} 0)
icm1n 0 xdut.xstage1.xn pwl(0 0 {tcm1} 0 {tcm1+1n} {step/5} {tcm1+1.5u} {step/5} {tcm1+1.501u} 0)
icf1p 0 xdut.xstage1.cfp pwl(0 0 {tcf1} 0 {tcf1+1n} {step/10} {tcf1+1.5u} {step/10} {tcf1+1.501u} 0)
icf1n xdut.xstage1.cfn 0 pwl(0 0 {tcf1} 0 {tcf1+1n} {step/10} {tcf1+1.5u} {step/10} {tcf1+1.501u} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xstage1.cfp) v(xdut.xstage1.cfn) v(xdut.o1p) v(xdut.o1n) v(xdut.xstage1.xp) v(xdut.xstage1.xn)
+ v(xdut.xstage2.cfp) v(xdut.xstage2.cfn) v(xdut.o2p) v(xdut.o2n) v(xdut.xstage2.xp) v(xdut.xstage2.xn)
+ v(xdut.xstage3.cfp) v(xdut.xstage3.cfn) v(outp) v(outn) v(xdut.xstage3.xp) v(xdut.xstage3.xn)
foreach code 0 1 2 3 4 5 6
  alterparam code = $code
  reset
  tran 2n 35u 0 10n
  let cf1 = v(xdut.xstage1.cfp) - v(xdut.xstage1.cfn)
  let vf1 = v(xdut.o1p) - v(xdut.o1n)
  let cm1 = (v(xdut.xstage1.xp) + v(xdut.xstage1.xn)) / 2
  let cf2 = v(xdut.xstage2.cfp) - v(xdut.xstage2.cfn)
  let vf2 = v(xdut.o2p) - v(xdut.o2n)
  let cm2 = (v(xdut.xstage2.xp) + v(xdut.xstage2.xn)) / 2
  let cf3 = v(xdut.xstage3.cfp) - v(xdut.xstage3.cfn)
  let vf3 = v(outp) - v(outn)
  let cm3 = (v(xdut.xstage3.xp) + v(xdut.xstage3.xn)) / 2
  wrdata loops_{$code}.dat vf3 cm3 cf3 vf2 cm2 cf2 vf1 cm1 cf1
  destroy all
end
.endc

.end
