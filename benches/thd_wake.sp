SULAG distortion at codes 0 and 1 after a wake-up with the controller's reset timing

.include $ROOT/spice/sulag_core.spice

* WAKE-UP TIMING
* As the controller runs it with en 10 ns after a clock edge: iref with en,
* the bias three edges later, the ten-cycle bias phase with every reset
* closed, the resets opened 1 us apart, then the unmute. Code 1 is made
* before code 0 is broken, as the controller steps.
.param ten=0.51u tbias=3.5u trst1=13.5u trst2=14.5u trst3=15.5u tmute=16.5u tcode1=47u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {tbias} 0 {tbias+2n} {vdd})
iref vdd iref pwl(0 0 {ten} 0 {ten+2n} 1u)
vrst1 rst1 0 pwl(0 {vdd} {trst1} {vdd} {trst1+2n} 0)
vrst2 rst2 0 pwl(0 {vdd} {trst2} {vdd} {trst2+2n} 0)
vrst3 rst3 0 pwl(0 {vdd} {trst3} {vdd} {trst3+2n} 0)
vmute mute 0 pwl(0 {vdd} {tmute} {vdd} {tmute+2n} 0)
vdis discharge 0 0

* GAIN LINES
* Code 0 from the wake, code 1 from tcode1.
vs1g0 s1_g0 0 {vdd}
vs1g20 s1_g20 0 0
vs2g0 s2_g0 0 {vdd}
vs2g10 s2_g10 0 0
vs2g20 s2_g20 0 0
vs3g0 s3_g0 0 pwl(0 {vdd} {tcode1+1u} {vdd} {tcode1+1u+2n} 0)
vs3g10 s3_g10 0 pwl(0 0 {tcode1} 0 {tcode1+2n} {vdd})
vs3g20 s3_g20 0 0

* IF SOURCE
* Peak differential amplitude for 800 mV out at each code's nominal gain,
* stepped on a zero crossing. The source's common mode senses vcm without
* loading it.
venv env 0 pwl(0 0.8 {tcode1} 0.8 {tcode1+1n} 0.25298)
ecm cm 0 vcm 0 1
bsigp sp cm v = v(env) / 2 * sin(2 * pi * 500k * time)
bsign sn cm v = -v(env) / 2 * sin(2 * pi * 500k * time)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst1 rst2 rst3 discharge above_high below_low vdd vdd vdd vdd vdd vdd 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

* SOLVER
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10n 77u 0 20n
let out = v(outp) - v(outn)
wrdata thd_wake.dat out
.endc

.end
