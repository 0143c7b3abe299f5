SULAG wake-ups at 5 mV and 300 mV, the output from ready on

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* Two wake-ups in one run, at 5 mV and then at 300 mV, each held for 35 us
* past the latest ready seen so far, so that any step after ready is in the
* record. No en edge meets a clock edge.
.param t1=4.201u on1=85u t2=100.45u on2=120u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
bclk clk 0 v = {vdd} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t1+on1} {vdd} {t1+on1+2n} 0
+ {t2} 0 {t2+2n} {vdd} {t2+on2} {vdd} {t2+on2+2n} 0)
iref vdd iref pwl(0 0 {t1} 0 {t1+2n} 1u {t1+on1} 1u {t1+on1+2n} 0
+ {t2} 0 {t2+2n} 1u {t2+on2} 1u {t2+on2+2n} 0)

* IF SOURCE
* Peak differential amplitude in volts, changed while en is low. As in the
* common bench, the source's common-mode loop senses vcm without loading it.
* 1 kOhm per side and the seeded 40 uVrms input noise are those of the wake
* bench.
venv env 0 pwl(0 5m {t2-5u} 5m {t2-4u} 300m)
ecm cm 0 vcm 0 1
vnoise nraw 0 trrandom(2 0.5u 0.25u 55u 0)
rnoise nraw nfilt 1k
cnoise nfilt 0 159p
bsigp sp1 cm v = v(env) / 2 * sin(2 * pi * 500k * (time - 0.2u))
bsign sn cm v = -v(env) / 2 * sin(2 * pi * 500k * (time - 0.2u))
enoise sp sp1 nfilt 0 1
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd vdd vdd vdd vdd vdd 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

* SOLVER
* As in the wake bench (design notes, run time of the loop bench).
.options klu

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
tran 10n 220.45u 0 20n
let out = v(outp) - v(outn)
wrdata ready.dat out v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
.endc

.end
