# ----------------------------------------------------------------------------
# constraint.sdc   clocks and ports of the control logic (ps, fF)
# ----------------------------------------------------------------------------
current_design beatspread_logic

# ---------------------------------------------------------------- clocks
# The flow gives synthesis the first period in this file, so fb comes first.
# fb is band 255 at ff_cold, 9.407 GHz at mid-window (design notes, 7.6) and 9.54 GHz with vctrl 125 mV higher at 1056 MHz/V (the datasheet, section 5.2), over modulus 8, so 1.1925 GHz, taken as 838 ps
create_clock -name fb      -period 838  [get_ports fb]
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
set_clock_groups -asynchronous -group ref_clk -group fb
set_clock_uncertainty 10 [all_clocks]

set fb_period  [get_property [get_clocks fb] period]
set ref_period [get_property [get_clocks ref_clk] period]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- reset
# rstb is released asynchronously. The reference domain takes it through its
# own synchroniser, and the fb domain sees it rise only while fb is stopped.
set_false_path -from [get_ports rstb]

# ---------------------------------------------------------------- ports
set ref_inputs  [get_ports {reg_write reg_address[*] reg_write_data[*] above}]
set ref_outputs [get_ports {reg_read_data[*] vcomp_clk vcomp_swap bias_en dco_en band[*] divider_rstb
                            pump_en icp[*] preset vset_en vset_code[*] buffer_en dcc_en locked alarm}]
set fb_outputs  [get_ports {mod[*]}]

set_input_delay  [expr 0.2 * $ref_period] -clock ref_clk $ref_inputs
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk $ref_outputs
set_output_delay [expr 0.2 * $fb_period]  -clock fb      $fb_outputs

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {rstb reg_write reg_address[*] reg_write_data[*] above}]
set_load 2 [all_outputs]
