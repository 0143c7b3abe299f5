SULAG thresholds: detector, comparators, bias and threshold ladder

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
ven en 0 {vdd}
bref vdd iref i=1u*v(en)/{vdd}
vdis discharge 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)

* STAGE BIAS LINES
xs1 ib_s1 ib_s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 ib_s2 ib_s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* AMPLIFIER OUTPUT
* The envelope is in volts peak differential. Each plateau (150, 200 and 800 mV) is entered from
* 10 % above, so the held value arrives by droop, and is followed by a 5 us gap for the droop figure.
* The ramps run at 0.8 %/us, well inside the 3.0 to 4.5 %/us droop. The high comparator is seen from 640 mV
* to 1.02 V and back, and the low one from 300 down to 145 mV and up to 320 mV.
venv env 0 pwl(
+ 0.0u 0.1650 4.0u 0.1650 12.0u 0.1500 30.0u 0.1500 31.0u 0.0000 36.0u 0.0000
+ 40.0u 0.2200 46.0u 0.2000 62.0u 0.2000 63.0u 0.0000 68.0u 0.0000 72.0u 0.8800
+ 78.0u 0.8000 94.0u 0.8000 95.0u 0.0000 100.0u 0.0000 104.0u 0.6400 110.0u 0.6400
+ 119.7u 0.6917 129.4u 0.7476 139.1u 0.8080 148.8u 0.8732 158.6u 0.9438 168.3u 1.0200
+ 169.3u 1.0200 179.0u 0.9438 188.7u 0.8732 198.4u 0.8080 208.1u 0.7476 217.8u 0.6917
+ 227.5u 0.6400 227.6u 0.3000 272.5u 0.3000 282.2u 0.2776 292.0u 0.2568 301.7u 0.2376
+ 311.4u 0.2198 321.1u 0.2034 330.9u 0.1882 340.6u 0.1741 350.3u 0.1611 360.1u 0.1490
+ 363.5u 0.1450 364.5u 0.1450 374.8u 0.1574 385.1u 0.1709 395.4u 0.1856 405.6u 0.2015
+ 415.9u 0.2188 426.2u 0.2375 436.5u 0.2579 446.8u 0.2800 457.1u 0.3041 463.4u 0.3200
+ 464.4u 0.3200
+ )
bsp sp 0 v=0.9+0.5*v(env)*sin(2*pi*500k*time)
bsn sn 0 v=0.9-0.5*v(env)*sin(2*pi*500k*time)
rsp sp outp 2k
rsn sn outn 2k
cop outp 0 1p
con outn 0 1p

* STAGE 3 CLIP LEVEL
* A stage 3 of its own, at 20 dB and off the detector's path, takes 1 V peak
* differential at stage 2's output common mode, which it clips as at a
* wake-up with a strong input. Its output's peak against the high trip of
* the same seed is the clip margin. Its resets open at 3 us.
* Its drive starts at 365 us, after the high trip and the low trip and during
* the low release: clipping from the start on the shared bias lines moved the
* high trip by 1.6 % at tt, seed 1, and took about half of the run's time.
* 60 us of clipping is longer than the overload of a wake-up.
vrs3 rs3 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
bcp cp 0 v={vdd - 0.75} + 0.5 * sin(2 * pi * 500k * time) * (time > 365u ? 1 : 0)
bcn cn 0 v={vdd - 0.75} - 0.5 * sin(2 * pi * 500k * time) * (time > 365u ? 1 : 0)
rcp cp c3p 2k
rcn cn c3n 2k
xs3 c3p c3n o3p o3n 0 0 vdd rs3 en ib_s3 vcf vdd 0 sulag_stage
co3p o3p 0 1.05p $ 1 pF load and 50 fF of wire, as in the core and the loop benches
co3n o3n 0 1.05p

* DEVICES UNDER TEST
xbias iref en base th_high th_low vcm vcf ib_s1 ib_s2 ib_s3 ib_det ib_cmph ib_cmpl vdd 0 sulag_bias
xdet outp outn det base discharge 0 en ib_det vdd 0 sulag_detector
xhigh det th_high above_high en ib_cmph vdd 0 sulag_comparator
xlow th_low det below_low en ib_cmpl vdd 0 sulag_comparator
cdet det 0 20f $ wire load
cbase base 0 20f $ wire load
cthh th_high 0 10f $ wire load
cthl th_low 0 10f $ wire load
cah above_high 0 5f $ wire load
cbl below_low 0 5f $ wire load

* OVERLOAD READING
* A second detector reads the clipped stage 3, whose outputs sit at vdd for
* about half of each period, so that their common mode rises by 0.3 V or more.
* Its reading over th_high - base of the same seed shows whether an overloaded
* chain trips the high comparator. Its bias copies the two units of ib_det.
xdet3 o3p o3n det3 base3 discharge 0 en ib_d3 vdd 0 sulag_detector
xbd0 ib_d3 iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd1 ib_d3 iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdet3 det3 0 20f $ wire load
cbase3 base3 0 20f $ wire load

* SOLVER
* KLU cut a run at tt, seed 1, from 90 to 65 s against Sparse 1.3, with the
* trips within 0.03 %.
.options klu

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(det) v(base) v(above_high) v(below_low) v(o3p) v(o3n)
+ v(det3) v(base3) v(th_high)
* A 40 ns step moved the trips by 0.1 % and the high release by 0.8 % against 20 ns
* (tt, seeds 1 and 2), for 25 % less time.
tran 40n 465u
meas tran supply find v(vdd) at=1u
let held = v(det) - v(base)
let out = v(outp) - v(outn)

* DROOP AND RIPPLE
meas tran k150a find held at=31.5u
meas tran k150b find held at=35.5u
meas tran k200a find held at=63.5u
meas tran k200b find held at=67.5u
meas tran k800a find held at=95.5u
meas tran k800b find held at=99.5u
meas tran top150 max v(det) from=22u to=30u
meas tran bot150 min v(det) from=22u to=30u
meas tran mid150 avg held from=22u to=30u
meas tran top200 max v(det) from=54u to=62u
meas tran bot200 min v(det) from=54u to=62u
meas tran mid200 avg held from=54u to=62u
meas tran top800 max v(det) from=86u to=94u
meas tran bot800 min v(det) from=86u to=94u
meas tran mid800 avg held from=86u to=94u
let droop_150_pct = 999
let droop_200_pct = 999
let droop_800_pct = 999
if (k150b > 1m) & (k150a > k150b)
  let droop_150_pct = 25*ln(k150a/k150b)
end
if (k200b > 1m) & (k200a > k200b)
  let droop_200_pct = 25*ln(k200a/k200b)
end
if (k800b > 1m) & (k800a > k800b)
  let droop_800_pct = 25*ln(k800a/k800b)
end
let ripple_150_pct = 999
let ripple_200_pct = 999
let ripple_800_pct = 999
if mid150 > 1m
  let ripple_150_pct = 100*(top150-bot150)/mid150
end
if mid200 > 1m
  let ripple_200_pct = 100*(top200-bot200)/mid200
end
if mid800 > 1m
  let ripple_800_pct = 100*(top800-bot800)/mid800
end
let k_800 = mid800/0.8
print droop_150_pct droop_200_pct droop_800_pct ripple_150_pct ripple_200_pct ripple_800_pct k_800

* TRIP POINTS
* A trip time is the end of its window less the time that the output spent high, which
* cannot fail as a crossing search can. Both ends of each window are checked first.
meas tran rise_h0 find v(above_high) at=110u
meas tran rise_h1 find v(above_high) at=168u
meas tran rise_hi integ v(above_high) from=110u to=168u
meas tran fall_h0 find v(above_high) at=170u
meas tran fall_h1 find v(above_high) at=227u
meas tran fall_hi integ v(above_high) from=170u to=227u
meas tran fall_l0 find v(below_low) at=273u
meas tran fall_l1 find v(below_low) at=363u
meas tran fall_li integ v(below_low) from=273u to=363u
meas tran rise_l0 find v(below_low) at=365u
meas tran rise_l1 find v(below_low) at=463u
meas tran rise_li integ v(below_low) from=365u to=463u
let half = supply/2
let high_mv = 9999
let low_mv = -1
let span_db = -99
let high_release_mv = -1
let low_release_mv = 9999
let hysteresis_high_pct = -1
let hysteresis_low_pct = -1
if (rise_h0 < half) & (rise_h1 > half)
  let t1 = 168u - rise_hi/supply
  let t0 = t1 - 1u
  meas tran peak_hp max out from=$&t0 to=$&t1
  meas tran peak_hn min out from=$&t0 to=$&t1
  let high_mv = 1000*max(peak_hp, -peak_hn)
end
if (fall_h0 > half) & (fall_h1 < half)
  let t1 = 170u + fall_hi/supply
  let t0 = t1 - 1u
  meas tran peak_rp max out from=$&t0 to=$&t1
  meas tran peak_rn min out from=$&t0 to=$&t1
  let high_release_mv = 1000*max(peak_rp, -peak_rn)
end
if (fall_l0 < half) & (fall_l1 > half)
  let t1 = 363u - fall_li/supply
  let t0 = t1 - 1u
  meas tran peak_lp max out from=$&t0 to=$&t1
  meas tran peak_ln min out from=$&t0 to=$&t1
  let low_mv = 1000*max(peak_lp, -peak_ln)
end
if (rise_l0 > half) & (rise_l1 < half)
  let t1 = 365u + rise_li/supply
  let t0 = t1 - 1u
  meas tran peak_sp max out from=$&t0 to=$&t1
  meas tran peak_sn min out from=$&t0 to=$&t1
  let low_release_mv = 1000*max(peak_sp, -peak_sn)
end
if (high_mv < 9999) & (low_mv > 0)
  let span_db = 20*log10(high_mv/low_mv)
end
if (high_mv < 9999) & (high_release_mv > 0)
  let hysteresis_high_pct = 100*(high_mv-high_release_mv)/high_mv
end
if (low_mv > 0) & (low_release_mv < 9999)
  let hysteresis_low_pct = 100*(low_release_mv-low_mv)/low_mv
end
print high_mv low_mv span_db high_release_mv low_release_mv hysteresis_high_pct hysteresis_low_pct

* CLIP AND OVERLOAD MARGINS
* benches/post_thresholds.py takes stage 3's clip level and the second
* detector's reading from the last 20 us, against the high trip printed here
* and the ladder's th_high - base.
set wr_singlescale
set wr_vecnames
let clipped = v(o3p) - v(o3n)
let reading = v(det3) - v(base3)
let trip = v(th_high) - v(base)
wrdata clip.dat clipped reading trip
print high_mv > high.txt
.endc
.end
