SULAG input-referred noise at code 6, 100 kHz to 1 MHz

.include $ROOT/spice/sulag_core.spice
.options sparse

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vrst rst 0 0
vmute mute 0 0
vdis discharge 0 0

* GAIN LINES, CODE 6
vs1g0 s1_g0 0 0
vs1g20 s1_g20 0 {vdd}
vs2g0 s2_g0 0 0
vs2g10 s2_g10 0 0
vs2g20 s2_g20 0 {vdd}
vs3g0 s3_g0 0 0
vs3g10 s3_g10 0 0
vs3g20 s3_g20 0 {vdd}

* SOURCE
* One source drives the p side, so the noise is referred to a single input.
* Both 1 kOhm source resistors stay in, since the budget counts them.
vin sp vcm dc 0 ac 1
rsp sp inp 1k
rsn vcm inn 1k

* FLOATING-GATE CHARGE
* The operating point cannot know the charge that the resets leave on the
* floating gates, so noiseless 1 GOhm ties hold each gate at its bias, as
* a reset does. At 100 kHz a tie is over 1000 times the impedance of its
* 1 pF battery.
rtie1fcp xdut.xstage1.fcp xdut.xstage1.vb4c 1g noisy=0
rtie1fcn xdut.xstage1.fcn xdut.xstage1.vb4c 1g noisy=0
rtie1fop xdut.xstage1.fop xdut.xstage1.vb4 1g noisy=0
rtie1fon xdut.xstage1.fon xdut.xstage1.vb4 1g noisy=0
rtie1fvp xdut.xstage1.fvp xdut.xstage1.fvb 1g noisy=0
rtie1fvn xdut.xstage1.fvn xdut.xstage1.fvb 1g noisy=0
rtie2fcp xdut.xstage2.fcp xdut.xstage2.vb4c 1g noisy=0
rtie2fcn xdut.xstage2.fcn xdut.xstage2.vb4c 1g noisy=0
rtie2fop xdut.xstage2.fop xdut.xstage2.vb4 1g noisy=0
rtie2fon xdut.xstage2.fon xdut.xstage2.vb4 1g noisy=0
rtie2fvp xdut.xstage2.fvp xdut.xstage2.fvb 1g noisy=0
rtie2fvn xdut.xstage2.fvn xdut.xstage2.fvb 1g noisy=0
rtie3fcp xdut.xstage3.fcp xdut.xstage3.vb4c 1g noisy=0
rtie3fcn xdut.xstage3.fcn xdut.xstage3.vb4c 1g noisy=0
rtie3fop xdut.xstage3.fop xdut.xstage3.vb4 1g noisy=0
rtie3fon xdut.xstage3.fon xdut.xstage3.vb4 1g noisy=0
rtie3fvp xdut.xstage3.fvp xdut.xstage3.fvb 1g noisy=0
rtie3fvn xdut.xstage3.fvn xdut.xstage3.fvb 1g noisy=0

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst rst rst discharge above_high below_low vdd vdd vdd vdd vdd vdd 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
op
ac lin 1 500k 500k
let gain = mag(v(outp) - v(outn))
let gain_db = 20 * log10(gain)
echo "gain_code6_db = $&gain_db"
noise v(outp, outn) vin dec 20 100k 1meg 1
setplot noise2
let in_uv = inoise_total * 1e6
echo "in_uvrms = $&in_uv"
print all > noise_parts.txt
.endc

.end
