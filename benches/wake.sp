SULAG wake-up at 5 mV, IF phases 0, 45 and 90 degrees against en

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* Three wake-ups in one run, because the co-simulated controller cannot be
* restarted within one ngspice process. en rises at 4.201, 110.45 and
* 216.7 us, where the IF (delayed by 0.2 us) stands at 0, 45 and 90 degrees,
* stays high for 95 us and is low for about 11 us between them, as in a
* duty-cycled receiver.
* No en edge meets a clock edge. With en rising at exactly 4.2 us, the runs
* at tt and ff stopped there on a timestep too small (2.5e-20 s); 1 ns later
* they pass.
.param amp=5m
.param t1=4.201u t2=110.45u t3=216.7u on=95u

* SUPPLY AND CONTROL
* The clock's edges are tanh-shaped, 2 ns from 10 to 90 %. A pulse source's
* corners are breakpoints, and the steps that restarted after them took 40 %
* of the loop's timepoints.
vdd vdd 0 {vdd}
bclk clk 0 v = {vdd} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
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
* 2 MHz samples pass a 1 MHz RC before they are added, and 55 uV sigma gives
* 40 uVrms from 100 kHz to 1 MHz after the RC. Each sample is a breakpoint,
* so the rate is the lowest that still covers the IF and the detector.
vnoise nraw 0 trrandom(2 0.5u 0.25u 55u 0)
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

* SOLVER
* KLU, trtol 7 in place of the 1 that ngspice forces in a deck with XSPICE
* devices (set xtrtol), and the loop deck's tolerance and 40 ns step, which
* moved the wake-up times by 10 ns at ss; measured in the design notes, run
* time of the loop bench.
.options reltol=3e-3 klu

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
tran 10n 311.8u 0 40n
let out = v(outp) - v(outn)
wrdata wake.dat out v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
.endc

.end
