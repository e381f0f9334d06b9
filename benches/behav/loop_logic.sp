* Loop logic in d_cosim

* The deck defines the d_cosim model loop_logic_vvp, whose sim_args name
* build/cosim/loop_logic.vvp and its settings (+int_a= +frac_a= +int_b=
* +frac_b= +aux_delay= +prime=).
* d_cosim takes a vector port MSB first.
*
* d_cosim loads the inputs before the Verilog processes wait on them, so a
* reset held low from time 0 is never seen.  Drive rst_n high, then low, then
* high again.
.subckt loop_logic fdiv ref rst_n ratio_select aux_restart
+ r0 r1 r2 r3 e3 e4 aux_en ratio0 ratio1 ratio2 ratio3 ratio4 vdd=0.7

ainput [fdiv ref rst_n ratio_select aux_restart] [fdiv_d ref_d rst_n_d select_d restart_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p

alogic [fdiv_d ref_d rst_n_d select_d restart_d]
+ [r3_d r2_d r1_d r0_d e3_d e4_d aux_en_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d] loop_logic_vvp

aoutput [r3_d r2_d r1_d r0_d e3_d e4_d aux_en_d ratio4_d ratio3_d ratio2_d ratio1_d ratio0_d]
+ [r3 r2 r1 r0 e3 e4 aux_en ratio4 ratio3 ratio2 ratio1 ratio0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p

.ends
