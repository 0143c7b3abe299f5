SULAG attack from the top of the window, 10 dB rises from plateaus 1.5 dB apart

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* ss's chain gives about 4 dB less at code 6 (design notes, second step after
* a rise from the top of the window), so its staircase starts 2.5 dB higher.
.param ten=4.2u a0={vdd < 1.7 ? 1.0m : 0.75m} big=3.1623 small=1.1885

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
bclk clk 0 v = {vdd} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
iref vdd iref pwl(0 0 {ten} 0 {ten+2n} 1u)

* INPUT STAIRCASE
* Peak differential amplitude. After the wake-up, 10 dB rises alternate with
* 1.5 dB rises, so the plateau before each 10 dB rise climbs 1.5 dB until a
* 1.5 dB rise crosses the high trip and steps; the last plateau before that
* lies within 1.5 dB under the trip, for a trip up to 6 dB over the first
* plateau. A 10 dB rise gets 40 us, which shows a second step (about 12 us
* after the rise seen so far) and a step back up after a landing under the
* low trip (about 36 us). A 1.5 dB rise gets 32 us, which covers the step it
* causes in most runs; where a plateau at the trip steps later, the next rise
* starts from the new code. Every step falls on a zero crossing of the IF.
venv env 0 pwl(0 {a0}
+ 60u {a0} 60.001u {a0*big}
+ 100u {a0*big} 100.001u {a0*big*small}
+ 132u {a0*big*small} 132.001u {a0*big**2*small}
+ 172u {a0*big**2*small} 172.001u {a0*big**2*small**2}
+ 204u {a0*big**2*small**2} 204.001u {a0*big**3*small**2}
+ 244u {a0*big**3*small**2} 244.001u {a0*big**3*small**3}
+ 276u {a0*big**3*small**3} 276.001u {a0*big**4*small**3})

* IF SOURCE
* As in the loop bench: 1 kOhm per side around vcm, with the seeded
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
* As in the loop bench (design notes, run time of the loop bench).
.options reltol=3e-3 klu gminsteps=0

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
tran 10n 316u 0 40n
let out = v(outp) - v(outn)
wrdata attack.dat out v(env) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
.endc

.end
