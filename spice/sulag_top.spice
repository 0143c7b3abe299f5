.subckt sulag_top inp inn outp outn vcm iref clk rst_n en ready gain_code2 gain_code1 gain_code0
+ vdd_stage1 vdd_stage2 vdd_stage3 vdd_detector vdd_comparator vdd_bias vss

* ANALOG CORE
xcore inp inn outp outn vcm iref bias_en
+ s1_g0 s1_g20 s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20 mute rst1 rst2 rst3 discharge
+ above_high below_low
+ vdd_stage1 vdd_stage2 vdd_stage3 vdd_detector vdd_comparator vdd_bias vss sulag_core

* INPUT BRIDGES
* One threshold at mid-supply keeps an unknown state off the clock, which the
* controller would take as a second edge.
ain [clk rst_n en above_high below_low]
+ [clk_d rst_n_d en_d above_high_d below_low_d] sulag_to_logic
.model sulag_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* CONTROLLER
* ivlng takes the first node of each vector as its most significant bit.
actrl [clk_d rst_n_d en_d above_high_d below_low_d]
+ [bias_en_d mute_d rst3_d rst2_d rst1_d s1_g0_d s1_g20_d
+ s2_g0_d s2_g10_d s2_g20_d s3_g0_d s3_g10_d s3_g20_d discharge_d ready_d
+ gain_code2_d gain_code1_d gain_code0_d] sulag_ctrl
.model sulag_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sulag_ctrl.vvp"] delay=2n

* OUTPUT BRIDGES
aout [bias_en_d mute_d rst3_d rst2_d rst1_d s1_g0_d s1_g20_d
+ s2_g0_d s2_g10_d s2_g20_d s3_g0_d s3_g10_d s3_g20_d discharge_d ready_d
+ gain_code2_d gain_code1_d gain_code0_d]
+ [bias_en mute rst3 rst2 rst1 s1_g0 s1_g20
+ s2_g0 s2_g10 s2_g20 s3_g0 s3_g10 s3_g20 discharge ready
+ gain_code2 gain_code1 gain_code0] sulag_to_supply
.model sulag_to_supply dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

.ends sulag_top
