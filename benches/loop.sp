SULAG loop staircase, 0.5 to 300 mV and back in 10 dB steps

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

.param ten=4u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
iref vdd iref pwl(0 0 {ten} 0 {ten+2n} 1u)

* INPUT STAIRCASE
* Peak differential amplitude in volts. Every step falls on a zero crossing
* of the IF. Rises get 60 us, falls 140 us, which covers the attack and
* release limits plus the 40 us a plateau must hold to count as settled.
venv env 0 pwl(0 0.5m
+ 110u 0.5m 110.001u 1.581m
+ 170u 1.581m 170.001u 5m
+ 230u 5m 230.001u 15.81m
+ 290u 15.81m 290.001u 50m
+ 350u 50m 350.001u 158.1m
+ 410u 158.1m 410.001u 300m
+ 470u 300m 470.001u 94.87m
+ 610u 94.87m 610.001u 30m
+ 750u 30m 750.001u 9.487m
+ 890u 9.487m 890.001u 3m
+ 1030u 3m 1030.001u 0.9487m
+ 1170u 0.9487m 1170.001u 0.5m)

* IF SOURCE
* As in the wake bench: 1 kOhm per side around vcm, with the seeded
* 40 uVrms input noise added in series.
vnoise nraw 0 trrandom(2 0.25u 0.13u 70u 0)
rnoise nraw nfilt 1k
cnoise nfilt 0 159p
bsigp sp1 vcm v = v(env) / 2 * sin(2 * pi * 500k * time)
bsign sn vcm v = -v(env) / 2 * sin(2 * pi * 500k * time)
enoise sp sp1 nfilt 0 1
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd vdd vdd vdd vdd vdd 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

* A relative tolerance of 3e-3 cut a 300 us slice at tt by 18 % and moved its
* plateau amplitudes by under 0.1 %, with the same codes and ready time.
.options reltol=3e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
tran 10n 1310u 0 40n
let out = v(outp) - v(outn)
wrdata loop.dat out v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
.endc

.end
