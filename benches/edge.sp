SULAG loop at its edges, largest stage-1 offset and plateaus near each trip

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* A DC difference of 4.2 mV at the input stands for three sigma of stage 1's
* input offset over the mismatch seeds. Code changes that move stage 1 step
* its R2 node by that offset times the gain change.
.param ten=4.2u vos=4.2m

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
bclk clk 0 v = {vdd} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
iref vdd iref pwl(0 0 {ten} 0 {ten+2n} 1u)

* INPUT STAIRCASE
* Peak differential amplitude in volts, stepped on zero crossings of the IF.
* After a wake-up at 0.5 mV, 2 dB rises from 0.8 to 1.6 mV put a plateau
* within 1 dB of the high trip at code 6 for any trip input from 0.7 to
* 1.8 mV. 5 mV forces code 4, and the fall to 1.8 mV leaves its output near
* the low trip. 300 mV then forces code 0, and 2 dB falls from 238 to 150 mV
* put a plateau within 1 dB of its low trip for any trip from 134 to 267 mV.
* Falls get 100 us and rises 80 us, each ending in the 40 us that a plateau
* must hold to count as settled. A plateau within the noise of the high trip
* steps when a noise crest first crosses it, seen up to 37.5 us after its
* rise, so a rise holds 40 us after that.
venv env 0 pwl(0 0.5m
+ 100u 0.5m 100.001u 0.8m
+ 180u 0.8m 180.001u 1.0m
+ 260u 1.0m 260.001u 1.26m
+ 340u 1.26m 340.001u 1.6m
+ 420u 1.6m 420.001u 5m
+ 500u 5m 500.001u 1.8m
+ 600u 1.8m 600.001u 300m
+ 700u 300m 700.001u 238m
+ 800u 238m 800.001u 189m
+ 900u 189m 900.001u 150m)

* IF SOURCE
* As in the loop bench, with the offset added to the IF.
vnoise nraw 0 trrandom(2 0.5u 0.25u 55u 0)
rnoise nraw nfilt 1k
cnoise nfilt 0 159p
bsigp sp1 vcm v = v(env) / 2 * sin(2 * pi * 500k * time) + {vos / 2}
bsign sn vcm v = -v(env) / 2 * sin(2 * pi * 500k * time) - {vos / 2}
enoise sp sp1 nfilt 0 1
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd vdd vdd vdd vdd vdd 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

* SOLVER
* As in the loop bench (design notes, run time of the loop bench).
.options reltol=3e-3 klu gminsteps=0

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0) i(vdd)
tran 10n 1000u 0 40n
let out = v(outp) - v(outn)
let supply = -i(vdd)
wrdata edge.dat out v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0) supply
.endc

.end
