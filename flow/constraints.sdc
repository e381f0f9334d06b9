# Control logic constraints, in ps and fF

source /opt/signoff/sdc.tcl

# Clocks
# The reference runs at 250 MHz. The divider domain is timed at 1 ns, the
# shortest divider output period that the model allows in any run (its
# divider_timing assertion). ratio_clk is the same divider output on its own
# pin, for the ratio register alone.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name div_clk -period 1000 [get_ports {div_clk ratio_clk}]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# Drivers and loads
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [get_ports {ref_clk div_clk ratio_clk}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports {rst_n reg_write reg_address[*] reg_wdata[*]}]
set_load 2 [all_outputs]
set_max_fanout 20 [current_design]

# Library derate at both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Register bus and reference-domain outputs, a quarter of the period outside
set ref_inputs  [get_ports {reg_write reg_address[*] reg_wdata[*]}]
set ref_outputs [get_ports {reg_rdata[*] trim[*] pfd_en aux_en cal_up force_en level_sel[*]
                            cal_busy cal_done cal_failed ratio_error}]
set ref_outside [at_mean_arrival ref_clk]
set_input_delay  {*}$ref_outside -max 1000 $ref_inputs
set_input_delay  {*}$ref_outside -min 0 $ref_inputs
set_output_delay {*}$ref_outside -max 1000 $ref_outputs
set_output_delay {*}$ref_outside -min 0 $ref_outputs

# Ratio to the divider. The divider's cells read their controls from the
# first input edge after its output rises, so the ratio must settle within
# one input period of div_clk at the port, less the 40 ps that the divider
# needs and 25 ps for ratio_map's two gate levels. The ratio moves at 4.2
# GHz at most (4.0 GHz and 5% of settling), a 238 ps period, which leaves
# 173 ps after the port's edge. The register sits on ratio_clk's own short
# tree, and the delay counts from the port, so the tree's latency counts too.
set_output_delay -clock div_clk -max 827 [get_ports {ratio[*]}]
set_output_delay -clock div_clk -min 0 [get_ports {ratio[*]}]

# Band and status outputs of the divider domain
set div_outputs [get_ports {band[*] lock loss_of_lock}]
set div_outside [at_mean_arrival div_clk]
set_output_delay {*}$div_outside -max 250 $div_outputs
set_output_delay {*}$div_outside -min 0 $div_outputs

# Bound the asynchronous reset. It reaches only the two reset synchronisers,
# whose second stage releases each domain on its own clock.
set_max_delay 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings, each held to one divider period without clock latency and with
# no hold check. Every crossing is a toggle handshake through sync_bit, a bus
# that its handshake holds until the toggle is seen, or the Gray count.

# Toggles and levels into the first synchroniser stage
set_max_delay 1000 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_pins -hierarchical {*synchroniser.stage*/D}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks div_clk] -to [get_pins -hierarchical {*synchroniser.stage*/D}]
set_false_path -hold -from [get_clocks ref_clk] -to [get_pins -hierarchical {*synchroniser.stage*/D}]
set_false_path -hold -from [get_clocks div_clk] -to [get_pins -hierarchical {*synchroniser.stage*/D}]

# Ratio, fraction, band and count mode, held while the request toggle is open
set settings [get_pins -hierarchical {divider.int_part*/D divider.frac*/D divider.band_next*/D divider.count_mode*/D}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks ref_clk] -to $settings
set_false_path -hold -from [get_clocks ref_clk] -to $settings

# Divider count, held once its result toggle has flipped
set count [get_pins -hierarchical {counter.count*/D}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks div_clk] -to $count
set_false_path -hold -from [get_clocks div_clk] -to $count

# Gray count sampled on the falling reference edge. A skew under one divider
# period keeps every sample within one count of the truth.
set gray [get_pins -hierarchical {detector.gray_stage*/D}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks div_clk] -to $gray
set_false_path -hold -from [get_clocks div_clk] -to $gray
