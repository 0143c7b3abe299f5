SULAG stage 1 alone, distortion and gain at 0 and 20 dB into stage 2

.include $ROOT/spice/sulag_stage.spice
.include $ROOT/spice/sulag_bias.spice

.param gain20=0 amp=0.88

* SUPPLY AND BIAS
* Stage 1 has its own supply source, so its current is read alone.
vdd vdd 0 {vdd}
vdds1 vdds1 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vbase base 0 0.3
xbias iref en base th_high th_low vcm vxcm ib1 ib2 vdd vdd vdd vdd vdd 0 sulag_bias
cwib1 ib1 0 40f $ wire load, bias line
cwxcm vxcm 0 60f $ wire load, shared reference

* RESET AND MUTE
* The floating gates are reset with the input muted, then the mute opens,
* in the order the controller uses. The mute is held for two periods after
* the release, over which its attenuation is taken.
vrst rst 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
vmute mute 0 pwl(0 {vdd} 8u {vdd} 8.002u 0)

* GAIN LINES
vg0 g0 0 {gain20 ? 0 : vdd}
vg20 g20 0 {gain20 ? vdd : 0}

* IF SOURCE, 1 KOHM PER SIDE AROUND VCM
vsigp sp vcm sin(0 {amp/2} 500k)
vsign sn vcm sin(0 {-amp/2} 500k)
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn o1p o1n g0 g20 rst mute en ib1 vxcm vcm vdds1 0 sulag_stage1
cw1p o1p 0 30f $ wire load
cw1n o1n 0 30f $ wire load

* NEXT STAGE AT 0 DB
xload o1p o1n o2p o2n vdd 0 0 rst en ib2 vxcm vdd 0 sulag_stage
cw2p o2p 0 30f $ wire load
cw2n o2n 0 30f $ wire load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(inp) v(inn) v(o1p) v(o1n) v(xdut.xp) v(xdut.xn) v(xdut.cfp) v(xdut.cfn) v(xdut.dvp) v(xdut.dvn) i(vdds1)

* QUIESCENT CURRENT
alterparam amp = 0
reset
tran 10n 12u 0 10n
let supply = -i(vdds1)
wrdata stage1_idle.dat supply
destroy all

* 0 AND 20 DB
foreach gain 0 20
  if $gain = 0
    alterparam gain20 = 0
    alterparam amp = 0.88
  else
    alterparam gain20 = 1
    alterparam amp = 0.088
  end
  reset
  tran 10n 24u 0 10n
  let in = v(inp) - v(inn)
  let source = v(sp) - v(sn)
  let out = v(o1p) - v(o1n)
  let cf = v(xdut.cfp) - v(xdut.cfn)
  let r2 = v(xdut.xp) - v(xdut.xn)
  let supply = -i(vdds1)
  wrdata stage1_{$gain}db.dat source in out cf r2 v(o1p) v(o1n) v(xdut.dvp) v(xdut.dvn) v(xdut.cfp) supply
  destroy all
end
.endc

.end
