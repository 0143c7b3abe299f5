Stage 1 alone, gain at the 0 dB setting

.include $ROOT/spice/sulag_bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
xbias iref en base th_high th_low vcm vxcm ib ib2 ib3 ibdet ibcmph ibcmpl vdd 0 sulag_bias
vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vmute mute 0 0
vg0 g0 0 {vdd}
vg20 g20 0 0

* IF SOURCE
vsigp sp vcm sin(0 25m 500k)
vsign sn vcm sin(0 -25m 500k)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn g0 g20 rst mute en ib vxcm vcm vdd 0 sulag_stage1
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(sp) v(sn) v(outp) v(outn)
tran 10n 24u 0 10n
let out = v(outp) - v(outn)
let source = v(sp) - v(sn)
meas tran outpeak max out from=20u to=24u
meas tran sourcepeak max source from=20u to=24u
let gain_0db = 20 * log10(outpeak / sourcepeak)
print gain_0db
.endc

.end
