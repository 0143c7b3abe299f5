SULAG supply current settled at 5 mV and 300 mV, then in power-down

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

.param ten=4u toff=210.2u

* SUPPLIES
* One source for each block's supply pin, so each reads its own current.
* The reference current comes from a supply of its own, because it is the
* bench's input and not drawn by the IP.
vstage1 vdd_stage1 0 {vdd}
vstage2 vdd_stage2 0 {vdd}
vstage3 vdd_stage3 0 {vdd}
vdetector vdd_detector 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
vbias vdd_bias 0 {vdd}
vref vdd_ref 0 {vdd}

* CONTROL
* en falls and the clock stops together at toff, while the clock is low, so
* power-down must come from en alone.
bclkfree clkfree 0 v = {vdd} / 2 * (1 + tanh(175 * sin(2 * pi * 1meg * (time - 0.5u))))
bclk clk 0 v = time < toff ? v(clkfree) : 0
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {toff} {vdd} {toff+2n} 0)
iref vdd_ref iref pwl(0 0 {ten} 0 {ten+2n} 1u {toff} 1u {toff+2n} 0)

* IF SOURCE
* 5 mV until 100 us, then 300 mV, on a zero crossing.
venv env 0 pwl(0 5m 100u 5m 100.001u 300m)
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
+ vdd_stage1 vdd_stage2 vdd_stage3 vdd_detector vdd_comparator vdd_bias 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

* SOLVER
* KLU, and trtol 7 in place of the 1 that ngspice forces in a deck with XSPICE
* devices (set xtrtol); measured in the design notes, run time of the loop bench.
.options klu

.control
set num_threads=1
set xtrtol=7
save i(vstage1) i(vstage2) i(vstage3) i(vdetector) i(vcomparator) i(vbias) v(ready)
tran 10n 260u 0 40n
let stage1 = -i(vstage1)
let stage2 = -i(vstage2)
let stage3 = -i(vstage3)
let detector = -i(vdetector)
let comparator = -i(vcomparator)
let bias = -i(vbias)
let total = stage1 + stage2 + stage3 + detector + comparator + bias

* A measure that fails leaves its vector undefined, and the error that
* follows voids the run, so no stale figure can be printed.
meas tran total_5mv avg total from=90u to=100u
meas tran total_300mv avg total from=190u to=200u
meas tran total_idle avg total from=250u to=260u
let active_5mv = total_5mv * 1e6
let active_300mv = total_300mv * 1e6
let idle = total_idle * 1e9
echo "active_ua = $&active_5mv"
echo "active_ua = $&active_300mv"
echo "pd_na = $&idle"

foreach block stage1 stage2 stage3 detector comparator bias
  meas tran at_5mv avg $block from=90u to=100u
  meas tran at_300mv avg $block from=190u to=200u
  let at_5mv_ua = at_5mv * 1e6
  let at_300mv_ua = at_300mv * 1e6
  echo "{$block}_5mv_ua = $&at_5mv_ua"
  echo "{$block}_300mv_ua = $&at_300mv_ua"
  unlet at_5mv at_300mv
end
meas tran ready_300mv find v(ready) at=199u
echo "ready_at_300mv_v = $&ready_300mv"
.endc

.end
