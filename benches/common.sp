SULAG wake-ups at 0.5 mV with the IF common mode 10 mV above and below vcm

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* Two wake-ups in one run, the first with the IF common mode at vcm + 10 mV
* and the second at vcm - 10 mV, the edges of the documented input range. At
* 0.5 mV the loop holds code 6, where stage 1 runs at 20 dB. Each en span
* covers the wake-up and the 40 us that a plateau must hold to count as
* settled. No en edge meets a clock edge.
.param amp=0.5m offset=10m
.param t1=4.201u t2=105.45u on=90u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
bclk clk 0 v = {vdd} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t1+on} {vdd} {t1+on+2n} 0
+ {t2} 0 {t2+2n} {vdd} {t2+on} {vdd} {t2+on+2n} 0)
iref vdd iref pwl(0 0 {t1} 0 {t1+2n} 1u {t1+on} 1u {t1+on+2n} 0
+ {t2} 0 {t2+2n} 1u {t2+on} 1u {t2+on+2n} 0)

* IF SOURCE
* The source's own common-mode loop senses vcm without loading it, as a
* receiver's mixer output stage would, and sets its common mode 10 mV off,
* moving from above to below vcm while en is low. 1 kOhm per side and the
* seeded 40 uVrms input noise are those of the wake bench.
ecm cmsense 0 vcm 0 1
voffset cm cmsense pwl(0 {offset} {t2-5u} {offset} {t2-4u} {-offset})
vnoise nraw 0 trrandom(2 0.5u 0.25u 55u 0)
rnoise nraw nfilt 1k
cnoise nfilt 0 159p
vsigp sp1 cm sin(0 {amp/2} 500k 0.2u)
vsign sn cm sin(0 {-amp/2} 500k 0.2u)
enoise sp sp1 nfilt 0 1
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd vdd vdd vdd vdd vdd 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

* SOLVER
* The loop bench's tolerance and 40 ns step moved the settled and after-ready
* amplitudes at ss, seeds 1 and 3, by 0.2 % at most, with the same codes and
* ready within 10 ns.
.options reltol=3e-3 klu

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0) v(inp) v(inn) v(vcm)
tran 10n 195.45u 0 40n
let out = v(outp) - v(outn)
let offset = (v(inp) + v(inn)) / 2 - v(vcm)
wrdata common.dat out offset v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
.endc

.end
