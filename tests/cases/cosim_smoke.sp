SULAG controller co-simulation smoke test

.param vdd=1.8

* STIMULI
* Rising clock edges sit at k + 0.5 us and every other input moves at k + 0.2 us.
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 1.2u 0 1.202u {vdd})
ven en 0 pwl(0 0 3.2u 0 3.202u {vdd} 140.2u {vdd} 140.202u 0)
vhigh above_high 0 pwl(0 0 20.2u 0 20.202u {vdd} 37.2u {vdd} 37.202u 0)
vlow below_low 0 pwl(0 0 60.2u 0 60.202u {vdd} 85.2u {vdd} 85.202u 0
+ 95.2u 0 95.202u {vdd} 135.2u {vdd} 135.202u 0)

* INPUT BRIDGES
* Equal thresholds keep an unknown state off the clock, which Verilog would
* count as a second rising edge.
ainputs [clk rst_n en above_high below_low]
+ [clk_d rst_n_d en_d above_high_d below_low_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* CONTROLLER
actrl [clk_d rst_n_d en_d above_high_d below_low_d]
+ [bias_en_d mute_d fg_reset2_d fg_reset1_d fg_reset0_d s1_g0_d s1_g20_d
+ s2_g0_d s2_g10_d s2_g20_d s3_g0_d s3_g10_d s3_g20_d discharge_d ready_d
+ gain_code2_d gain_code1_d gain_code0_d] sulag_ctrl
.model sulag_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sulag_ctrl.vvp"]
+ delay=2n

* OUTPUT BRIDGES
aoutputs [bias_en_d mute_d fg_reset2_d fg_reset1_d fg_reset0_d s1_g0_d s1_g20_d
+ s2_g0_d s2_g10_d s2_g20_d s3_g0_d s3_g10_d s3_g20_d discharge_d ready_d
+ gain_code2_d gain_code1_d gain_code0_d]
+ [bias_en mute fg_reset2 fg_reset1 fg_reset0 s1_g0 s1_g20
+ s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20 discharge ready
+ gain_code2 gain_code1 gain_code0] to_supply
.model to_supply dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 150u
wrdata cosim_smoke.txt v(en) v(above_high) v(below_low) v(bias_en) v(mute)
+ v(fg_reset2) v(fg_reset1) v(fg_reset0) v(s1_g0) v(s1_g20) v(s2_g0) v(s2_g10)
+ v(s2_g20) v(s3_g0) v(s3_g10) v(s3_g20) v(discharge) v(ready) v(gain_code2)
+ v(gain_code1) v(gain_code0)
.endc

.end
