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

* SATURATION REPLICAS
* Each carries the current of one bias device of a stage in saturation, so
* V* = 2 ID/gm can be read by name, since the drawn stage 1 renumbers its
* devices. The sense inputs of the sources load nothing. The stage-1 fvb sink
* carries what xpfv sources.
ecs1 cs1g 0 xdut.ib1 0 1
xcs1 0 cs1g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ xpbfp of stage 1
ecs2 cs2g 0 xdut.ib2 0 1
xcs2 0 cs2g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of xpbfp
ecs3 cs3g 0 xdut.ib3 0 1
xcs3 0 cs3g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
efv1p fv1p 0 xdut.ib1 0 1
efv1s fv1s 0 xdut.xstage1.sfv 0 1
xfv1p fv1 fv1p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ xpfv
xfv1 fv1 fv1 fv1s 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xnfr
efv2 fv2g 0 xdut.xstage2.vnb 0 1
xfv2 vdd fv2g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ xnfv
efv3 fv3g 0 xdut.xstage3.vnb 0 1
xfv3 vdd fv3g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SOLVER
* A 20 ns step and KLU cut the run at tt, seed 1, by a third against 10 ns and
* Sparse 1.3, with THD within 0.01 dB and amplitude within 0.1 % at every code.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sp) v(sn) v(inp) v(inn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
+ v(xdut.xstage1.dvp) v(xdut.xstage2.dvp) v(xdut.xstage3.dvp)
+ v(xdut.xstage1.dbp) v(xdut.xstage1.dbn) v(xdut.xstage2.dbp) v(xdut.xstage2.dbn)
+ v(xdut.xstage3.dbp) v(xdut.xstage3.dbn) v(xdut.xstage1.fvb) v(xdut.xstage2.fvb)
+ v(xdut.xstage3.fvb) v(xdut.xstage1.sfv)

* BIAS POINT OF THE REPLICAS
op
let cs1_id = @m.xcs1.msky130_fd_pr__pfet_01v8[id]
let cs1_gm = @m.xcs1.msky130_fd_pr__pfet_01v8[gm]
let cs2_id = @m.xcs2.msky130_fd_pr__pfet_01v8[id]
let cs2_gm = @m.xcs2.msky130_fd_pr__pfet_01v8[gm]
let cs3_id = @m.xcs3.msky130_fd_pr__pfet_01v8[id]
let cs3_gm = @m.xcs3.msky130_fd_pr__pfet_01v8[gm]
let fv1_id = @m.xfv1.msky130_fd_pr__nfet_01v8[id]
let fv1_gm = @m.xfv1.msky130_fd_pr__nfet_01v8[gm]
let fv2_id = @m.xfv2.msky130_fd_pr__nfet_01v8[id]
let fv2_gm = @m.xfv2.msky130_fd_pr__nfet_01v8[gm]
let fv3_id = @m.xfv3.msky130_fd_pr__nfet_01v8[id]
let fv3_gm = @m.xfv3.msky130_fd_pr__nfet_01v8[gm]
wrdata thd_op.dat cs1_id cs1_gm cs2_id cs2_gm cs3_id cs3_gm fv1_id fv1_gm fv2_id fv2_gm fv3_id fv3_gm
destroy all

* The first run calibrates the drive of code 0. Each later code is driven
* for 800 mV from the gain just measured times 10 dB, and the post script
* rejects a THD taken more than 20 % away from that level.
set expect = 0.7
set calibrated = 0
foreach code 0 0 1 2 3 4 5 6
  alterparam code = $code
  alterparam expect = $expect
  reset
  tran 10n 24u 0 20n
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
    if $code = 0
      wrdata thd_bias.dat v(xdut.xstage1.dbp) v(xdut.xstage1.dbn) v(xdut.xstage2.dbp)
      + v(xdut.xstage2.dbn) v(xdut.xstage3.dbp) v(xdut.xstage3.dbn) v(xdut.xstage1.fvb)
      + v(xdut.xstage2.fvb) v(xdut.xstage3.fvb) v(xdut.xstage1.sfv)
    end
    let next = gain * 3.1623
    set expect = "$&next"
  end
  destroy all
end
.endc

.end
