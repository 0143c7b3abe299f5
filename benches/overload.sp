SULAG overload reading: the whole chain clipped by a 300 mV input at codes 6 to 2

.include $ROOT/spice/sulag_core.spice

* The core wakes from power-down at 2 us with the input already on, and its
* gain lines, resets, mute and discharge follow the controller's wake-up at
* 300 mV: resets open 10, 11 and 12 us after the bias starts, the mute 13 us,
* code 6 is made at 14 us and broken at 15 us, and the discharge runs until
* 19 us. Each later step down makes at T, breaks at T + 1 us and empties the
* detector for the long hold of 4 us. At 300 mV every one of these codes
* clips the chain. benches/post_overload.py reads the last 6 us of each
* plateau.
.param amp=300m t0=2u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {t0} 0 {t0+2n} {vdd})
iref vdd iref 1u
vrst1 rst1 0 pwl(0 {vdd} {t0+10u} {vdd} {t0+10.002u} 0)
vrst2 rst2 0 pwl(0 {vdd} {t0+11u} {vdd} {t0+11.002u} 0)
vrst3 rst3 0 pwl(0 {vdd} {t0+12u} {vdd} {t0+12.002u} 0)
vmute mute 0 pwl(0 {vdd} {t0+13u} {vdd} {t0+13.002u} 0)
vdis discharge 0 pwl(0 {vdd} {t0+19u} {vdd} {t0+19.002u} 0
+ {t0+35u} 0 {t0+35.002u} {vdd} {t0+39u} {vdd} {t0+39.002u} 0
+ {t0+49u} 0 {t0+49.002u} {vdd} {t0+53u} {vdd} {t0+53.002u} 0
+ {t0+63u} 0 {t0+63.002u} {vdd} {t0+67u} {vdd} {t0+67.002u} 0
+ {t0+77u} 0 {t0+77.002u} {vdd} {t0+81u} {vdd} {t0+81.002u} 0)

* GAIN LINES
* Codes 6, 5, 4, 3 and 2 from 14, 34, 48, 62 and 76 us after the bias starts.
vs1g0 s1_g0 0 pwl(0 {vdd} {t0+15u} {vdd} {t0+15.002u} 0 {t0+48u} 0 {t0+48.002u} {vdd})
vs1g20 s1_g20 0 pwl(0 0 {t0+14u} 0 {t0+14.002u} {vdd} {t0+49u} {vdd} {t0+49.002u} 0)
vs2g0 s2_g0 0 pwl(0 {vdd} {t0+15u} {vdd} {t0+15.002u} 0 {t0+76u} 0 {t0+76.002u} {vdd})
vs2g10 s2_g10 0 pwl(0 0 {t0+34u} 0 {t0+34.002u} {vdd} {t0+49u} {vdd} {t0+49.002u} 0
+ {t0+62u} 0 {t0+62.002u} {vdd} {t0+77u} {vdd} {t0+77.002u} 0)
vs2g20 s2_g20 0 pwl(0 0 {t0+14u} 0 {t0+14.002u} {vdd} {t0+35u} {vdd} {t0+35.002u} 0
+ {t0+48u} 0 {t0+48.002u} {vdd} {t0+63u} {vdd} {t0+63.002u} 0)
vs3g0 s3_g0 0 pwl(0 {vdd} {t0+15u} {vdd} {t0+15.002u} 0)
vs3g10 s3_g10 0 0
vs3g20 s3_g20 0 pwl(0 0 {t0+14u} 0 {t0+14.002u} {vdd})

* IF SOURCE
* 1 kOhm per side around the IP's own vcm, as in the wake-up benches.
vsigp sp vcm sin(0 {amp/2} 500k)
vsign sn vcm sin(0 {-amp/2} 500k)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst1 rst2 rst3 discharge above_high below_low vdd vdd vdd vdd vdd vdd 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

* SOLVER
* As in the distortion bench.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.det) v(xdut.base) v(xdut.th_high) v(above_high)
tran 20n 92u 0 20n
let out = v(outp) - v(outn)
let reading = v(xdut.det) - v(xdut.base)
let trip = v(xdut.th_high) - v(xdut.base)
wrdata overload.dat out reading trip v(above_high)
.endc

.end
