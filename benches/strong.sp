SULAG wake-up at 300 mV, the strongest input, from en

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* The controller starts at code 6, so a 300 mV input overloads every stage
* until the loop has stepped down to code 0. en stays high for 120 us, which
* leaves the last 40 us settled at code 0 after six steps down.
.param amp=300m t1=4.2u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {t1} 0 {t1+2n} {vdd})
iref vdd iref pwl(0 0 {t1} 0 {t1+2n} 1u)

* IF SOURCE
* As in the wake bench: 1 kOhm per side around the IP's own vcm, with the
* seeded input noise added in series.
vnoise nraw 0 trrandom(2 0.25u 0.13u 70u 0)
rnoise nraw nfilt 1k
cnoise nfilt 0 159p
vsigp sp1 vcm sin(0 {amp/2} 500k 0.2u)
vsign sn vcm sin(0 {-amp/2} 500k 0.2u)
enoise sp sp1 nfilt 0 1
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd vdd vdd vdd vdd vdd 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0) i(vdd)
tran 10n 124.2u 0 20n
let out = v(outp) - v(outn)
let supply = -i(vdd)
wrdata strong.dat out v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0) supply
.endc

.end
