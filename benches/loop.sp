SULAG loop from a wake-up at 300 mV, down to 0.5 mV and back in 10 dB steps

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

.param ten=4.2u

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
bclk clk 0 v = {vdd} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
iref vdd iref pwl(0 0 {ten} 0 {ten+2n} 1u)

* INPUT STAIRCASE
* Peak differential amplitude in volts. The run wakes up at 300 mV, the
* strongest input, which overloads every stage through the acquire at code 6,
* then falls to 0.5 mV and rises back. Every step falls on a zero crossing of
* the IF. The wake-up gets 140 us and each fall 100 us: a plateau that lands
* next to the low trip steps up late, up to 54.5 us after the fall (ss seed
* 1, CI run of 8b78518), and must then hold 40 us to count as settled. Each
* rise gets 80 us: a rise whose output lands within the noise of the high
* trip steps when a noise crest first crosses it, seen up to 22.5 us after
* the rise, and the rise must still hold 40 us after that.
venv env 0 pwl(0 300m
+ 144u 300m 144.001u 94.87m
+ 244u 94.87m 244.001u 30m
+ 344u 30m 344.001u 9.487m
+ 444u 9.487m 444.001u 3m
+ 544u 3m 544.001u 0.9487m
+ 644u 0.9487m 644.001u 0.5m
+ 744u 0.5m 744.001u 1.581m
+ 824u 1.581m 824.001u 5m
+ 904u 5m 904.001u 15.81m
+ 984u 15.81m 984.001u 50m
+ 1064u 50m 1064.001u 158.1m
+ 1144u 158.1m 1144.001u 300m)

* IF SOURCE
* As in the wake bench: 1 kOhm per side around vcm, with the seeded
* 40 uVrms input noise added in series.
vnoise nraw 0 trrandom(2 0.5u 0.25u 55u 0)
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

* SOLVER
* A relative tolerance of 3e-3 cut a 300 us slice at tt by 18 % and moved its
* plateau amplitudes by under 0.1 %, with the same codes and ready time.
* KLU, and trtol 7 in place of the 1 that ngspice forces in a deck with XSPICE
* devices (set xtrtol); measured in the design notes, run time of the loop bench.
* The operating point fails both gmin steppings before source stepping
* solves it (46 s of 60 in a 40 us slice at tt), so gmin stepping is off:
* 7 s, with the same node voltages.
.options reltol=3e-3 klu gminsteps=0

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0) i(vdd)
tran 10n 1224u 0 40n
let out = v(outp) - v(outn)
let supply = -i(vdd)
wrdata loop.dat out v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0) supply
.endc

.end
