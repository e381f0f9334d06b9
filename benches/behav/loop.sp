Behavioural sinter-tile loop with the modulator in d_cosim

* benches/behav_loop.py fills in the dollar placeholders.

.param vdd=0.7 rscale=1 cscale=1

.include ${behav}/pfd.sp
.include ${behav}/pump.sp
.include ${behav}/lpf.sp
.include ${behav}/vco.sp
.include ${behav}/divider.sp
.include ${behav}/loop_logic.sp

.model loop_logic_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["${vvp}" "+int_a=${int_a}" "+frac_a=${frac_a}" "+int_b=${int_b}"
+ "+frac_b=${frac_b}" "+aux_delay=${aux_delay}"]

* Reference, first rising edge at 2 ns
vreference reference_ghz 0 0.25
areference reference_ghz ref_d reference_osc
.model reference_osc d_osc cntl_array=[0.1 10] freq_array=[1e8 1e10] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p

* Loop
xpfd ref_d fdiv_d up dn behav_pfd
xpump up dn aux_en vc vx behav_pump
xlpf vc vx vctrl behav_lpf
xvco vctrl vco_d behav_vco
xdivider vco_d fdiv_d r0 r1 r2 r3 e3 e4 behav_divider count=7

* Logic, clocked from analog copies of the reference and divider output
aclocks [ref_d fdiv_d] [ref fdiv] clock_copy
.model clock_copy dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
xlogic fdiv ref rst_n ratio_select aux_restart r0 r1 r2 r3 e3 e4 aux_en
+ ratio0 ratio1 ratio2 ratio3 ratio4 loop_logic

* Reset pulse, then the step to setting B with an optional restart
* (the 4 ns restart pulse starts between reference edges, so one edge samples it)
vreset rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0 1n 0 1.02n {vdd})
vselect ratio_select 0 pwl(0 0 ${tstep} 0 ${tstep_end} {vdd})
vrestart aux_restart 0 pulse(0 ${restart_level} ${tstep} 20p 20p 4n 1)

.ic v(vc)=0.35 v(vx)=0.35 v(vctrl)=0.35
.options method=trap reltol=${reltol}

.control
tran 1n ${tstop} 0 ${tmax}
eprint vco_d > vco_events.txt
eprint ref_d > ref_events.txt
eprint xlogic.aux_en_d > aux_events.txt
linearize v(vctrl) v(vc) v(vx)
set wr_singlescale
set wr_vecnames
wrdata control.txt v(vctrl) v(vc) v(vx)
rusage totcputime
.endc

.end
