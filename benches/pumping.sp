SULAG stage 3 floating gates across a clipped acquire at 20 dB

.include $ROOT/spice/sulag_stage.spice
.include $ROOT/spice/sulag_bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd iref 1u
vbase base 0 0.3
xbias iref en base th_high th_low vcm vxcm ib1 ib2 ib3 ibd ibh ibl vdd 0 sulag_bias
cwib3 ib3 0 40f $ wire load, bias line
cwxcm vxcm 0 60f $ wire load, shared reference
rib1 vdd ib1 1meg
rib2 vdd ib2 1meg

* RESET
vrst rst 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)

* STAGE 2 OUTPUT
* Stage 2's output common mode with 50 mV peak differential, then 1 V for
* 20 us, which stage 3 at 20 dB clips as at a wake-up with a strong input,
* then 50 mV again. The steps fall on zero crossings of the IF.
venv env 0 pwl(0 0.05 20u 0.05 20.001u 1.0 40u 1.0 40.001u 0.05)
bsp sp 0 v={vdd - 0.75} + 0.5 * v(env) * sin(2 * pi * 500k * time)
bsn sn 0 v={vdd - 0.75} - 0.5 * v(env) * sin(2 * pi * 500k * time)
rsp sp inp 2k
rsn sn inn 2k

* DEVICE UNDER TEST, AT 20 DB
xdut inp inn outp outn 0 0 vdd rst en ib3 vxcm vdd 0 sulag_stage
cloadp outp 0 1.55p $ 1 pF pad, 50 fF wire and the detector's 0.5 pF coupling
cloadn outn 0 1.55p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.fcp) v(xdut.fcn) v(xdut.fop) v(xdut.fon) v(xdut.fvp) v(xdut.fvn) v(xdut.xp) v(xdut.xn)
tran 10n 60u 0 10n
wrdata pumping.dat v(outp) v(outn) v(xdut.fcp) v(xdut.fcn) v(xdut.fop) v(xdut.fon) v(xdut.fvp) v(xdut.fvn) v(xdut.xp) v(xdut.xn)
.endc

.end
