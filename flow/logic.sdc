# Constraints of the channel's logic
current_design essrx_logic

# 200 MHz clock from the bench
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

# Derate every delay by 5% against the check
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n, calibrate, cmp_lo and cmp_hi change with no relation to clk and each
# enters through two flops, so no timing path from them is checked.
set_false_path -from [get_ports {rst_n calibrate cmp_lo cmp_hi}]

# The threshold pins are set while the logic is idle and held for a whole
# calibration, and reach the DAC codes through the adder alone.
set_false_path -from [get_ports {thr_lo[*] thr_hi[*]}]

# The TDC's stamps, their strobe and the range come from flops on clk.
set_input_delay 1.0 -clock clk [get_ports {range stamp_valid lead_stamp[*] trail_stamp[*]}]

# The DAC codes and cal_busy must settle within a cycle, leaving the search its
# settling cycles; the codes and cal_sat are read by the host after a search.
# The corrected stamps are taken by the ranging logic on the next edge.
set_output_delay 1.0 -clock clk [all_outputs]
