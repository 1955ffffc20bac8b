# faintleak_ctrl inside the macro
create_clock -name clk -period 20.0 [get_ports clk]
# Margin for jitter on the system clock
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Gates of the macro drive the inputs, and each output carries a few gate inputs and their wire
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n rep_q}]
set_load 0.02 [all_outputs]

# A read that passes at code 14, the last that is read, drops rep_q by 7.3 ns at ss_cold and 8 uA (start 1.4 ns, line 5.4 ns, latch 0.5 ns)
set_input_delay -clock clk -max 7.5 [get_ports rep_q]
# The replica latch is cleared at the start of each read, 0.96 ns after the edge at ff_hot
set_input_delay -clock clk -min 0.5 [get_ports rep_q]

# Outputs change on the falling edge and must settle 2 ns before the rising edge that uses them
set_output_delay -clock clk -max 2.0 [all_outputs]
# code must hold until sae of the read that uses it, 6.8 ns after the edge at code 14, ss_cold and 8 uA
set_output_delay -clock clk -min -7.0 [get_ports {code[*]}]
# cal_done and cal_read meet the macro's input registers, whose hold time is under a gate delay
set_output_delay -clock clk -min 0.0 [get_ports {cal_done cal_read}]

# rst_n asserts asynchronously. The rising-edge flops synchronise its release, and
# the falling-edge flops hold their reset values until release_sync passes it on,
# so recovery and removal at those flops cannot upset a value. We bound the reset
# net to half a cycle in place of a recovery check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
