SULAG wake-up at 5 mV, IF phases 0, 45 and 90 degrees against en

.include $ROOT/spice/sulag_core.spice
.include $ROOT/spice/sulag_top.spice

* en rises at 4 us, two whole IF periods, so the phase below is the phase at en
.param ten=4u amp=5m phase=0

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrstn rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
iref vdd iref pwl(0 0 {ten} 0 {ten+2n} 1u)

* IF SOURCE
* 1 kOhm per side around the IP's own vcm. The seeded random source stands in
* for the input noise that the transistors do not make in a transient. Its
* 4 MHz samples pass a 1 MHz RC before they are added, and 70 uV sigma gives
* 38 to 40 uVrms from 100 kHz to 1 MHz after the RC. Its samples are offset from the clock edges, since
* two breakpoints a few ps apart stall the timestep as well.
vnoise nraw 0 trrandom(2 0.25u 0.13u 70u 0)
rnoise nraw nfilt 1k
cnoise nfilt 0 159p
vsigp sp1 vcm sin(0 {amp/2} 500k 0 0 {phase})
vsign sn vcm sin(0 {-amp/2} 500k 0 0 {phase})
enoise sp sp1 nfilt 0 1
rsp sp inp 1k
rsn sn inn 1k

* DEVICE UNDER TEST
xdut inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd vdd vdd vdd vdd vdd 0 sulag_top
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
foreach angle 0 45 90
  alterparam phase = $angle
  reset
  tran 10n 110u 0 20n
  let out = v(outp) - v(outn)
  wrdata wake_{$angle}.dat out v(en) v(ready) v(gain_code2) v(gain_code1) v(gain_code0)
  destroy all
end
.endc

.end
