SULAG wake-up at 5 mV, IF phases 0, 45 and 90 degrees against en

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* Three wake-ups in one run, because the co-simulated controller cannot be
* restarted within one ngspice process. en rises at 4.2, 124.45 and 244.7 us,
* where the IF (delayed by 0.2 us) stands at 0, 45 and 90 degrees, stays high
* for 110 us and is low for 10 us between them, as in a duty-cycled receiver.
* No en edge meets a clock edge.
.param amp=5m
.param t1=4.2u t2=124.45u t3=244.7u on=110u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {t1} 0 {t1+2n} {vdd} {t1+on} {vdd} {t1+on+2n} 0
+ {t2} 0 {t2+2n} {vdd} {t2+on} {vdd} {t2+on+2n} 0
+ {t3} 0 {t3+2n} {vdd} {t3+on} {vdd} {t3+on+2n} 0)
iref vdd iref pwl(0 0 {t1} 0 {t1+2n} 1u {t1+on} 1u {t1+on+2n} 0
+ {t2} 0 {t2+2n} 1u {t2+on} 1u {t2+on+2n} 0
+ {t3} 0 {t3+2n} 1u {t3+on} 1u {t3+on+2n} 0)

* IF SOURCE
* 1 kOhm per side around the IP's own vcm. The seeded random source stands in
* for the input noise that the transistors do not make in a transient. Its
* 4 MHz samples pass a 1 MHz RC before they are added, and 70 uV sigma gives
* 38 to 40 uVrms from 100 kHz to 1 MHz after the RC. The samples are offset
* from the clock edges, since two breakpoints a few ps apart stall the
* timestep.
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
save v(outp) v(outn) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
tran 10n 354.8u 0 20n
let out = v(outp) - v(outn)
wrdata wake.dat out v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
.endc

.end
