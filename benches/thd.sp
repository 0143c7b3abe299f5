SULAG distortion and gain at every code, 800 mV peak differential output

.include $ROOT/spice/sulag_core.spice

.param code=0 expect=0.7
.param amp={0.8 / expect}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vmute mute 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
vdis discharge 0 0

* GAIN LINES
vs1g0 s1_g0 0 {code < 5 ? vdd : 0}
vs1g20 s1_g20 0 {code >= 5 ? vdd : 0}
vs2g0 s2_g0 0 {code <= 2 ? vdd : 0}
vs2g10 s2_g10 0 {(code == 3 || code == 5) ? vdd : 0}
vs2g20 s2_g20 0 {(code == 4 || code == 6) ? vdd : 0}
vs3g0 s3_g0 0 {code == 0 ? vdd : 0}
vs3g10 s3_g10 0 {code == 1 ? vdd : 0}
vs3g20 s3_g20 0 {code >= 2 ? vdd : 0}

* IF SOURCE
vsigp sp vcm sin(0 {amp/2} 500k)
vsign sn vcm sin(0 {-amp/2} 500k)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref en s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20
+ mute rst rst rst discharge above_high below_low vdd vdd vdd vdd vdd vdd 0 sulag_core
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.xstage1.dvp) v(xdut.xstage2.dvp) v(xdut.xstage3.dvp)

* The first run calibrates the drive of code 0. Each later code is driven
* for 800 mV from the gain just measured times 10 dB, and the post script
* rejects a THD taken more than 20 % away from that level.
set expect = 0.7
set calibrated = 0
foreach code 0 0 1 2 3 4 5 6
  alterparam code = $code
  alterparam expect = $expect
  reset
  tran 10n 24u 0 10n
  let out = v(outp) - v(outn)
  let source = v(sp) - v(sn)
  meas tran outpeak max out from=20u to=24u
  meas tran sourcepeak max source from=20u to=24u
  let gain = outpeak / sourcepeak
  if $calibrated = 0
    set expect = "$&gain"
    set calibrated = 1
  else
    let in = v(inp) - v(inn)
    let mid1 = v(xdut.o1p) - v(xdut.o1n)
    let mid2 = v(xdut.o2p) - v(xdut.o2n)
    wrdata thd_{$code}.dat in mid1 mid2 out v(outp) v(xdut.o1p) v(xdut.o2p)
    + v(xdut.xstage1.dvp) v(xdut.xstage2.dvp) v(xdut.xstage3.dvp)
    let next = gain * 3.1623
    set expect = "$&next"
  end
  destroy all
end
.endc

.end
