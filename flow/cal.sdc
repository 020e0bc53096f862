# Calibration logic in the amplifier: CLK high is phi1, CLK low is phi2

current_design cal

set period 2000
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [list [get_ports rst_n] [get_ports cal] [get_ports range] [get_ports q] \
                [get_ports {trim_in[*]}] [get_ports trim_load]]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

# latch decision
# The latch samples OUT at the end of phi2 and resolves early in phi1. Its output holds until the
# next rising edge, and the search reads it on the falling edge.
set_input_delay -clock clk -max 50 [get_ports q]
set_input_delay -clock clk -min 2 [get_ports q]

# RANGE moves inside phi2 and is registered on the rising edge
set_input_delay -clock clk -clock_fall -max 500 [get_ports range]
set_input_delay -clock clk -clock_fall -min 0 [get_ports range]

# production code load, from outside on the rising edge
set_input_delay -clock clk -max 200 [get_ports {trim_in[*]}]
set_input_delay -clock clk -max 200 [get_ports trim_load]
set_input_delay -clock clk -min 0 [get_ports {trim_in[*]}]
set_input_delay -clock clk -min 0 [get_ports trim_load]

# asynchronous inputs
# RST_N clears the registers at once and CAL passes a synchroniser, so neither has a clock of its
# own. Each keeps a bound from the pin and no hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_input_delay -clock clk 0 [get_ports cal]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 20
set_max_delay -ignore_clock_latency -from [get_ports cal] 20
set_false_path -hold -from [get_ports rst_n]
set_false_path -hold -from [get_ports cal]

# gain 16 to the range latch
# g16 leaves on the rising edge and the range latch takes it while phi1 is high, so it must be
# there before the falling edge, with 20 ns for the buffer and the latch.
set_output_delay -clock clk -clock_fall -max 20 [get_ports g16]
set_output_delay -clock clk -clock_fall -min 0 [get_ports g16]

# trial code, short, swap and latch clock enable
# They leave on the falling edge at the start of phi2, and the DAC, the input short and OUT need
# 800 ns of the phase to settle before the latch samples at the rising edge.
set phase_outputs [list [get_ports {trim[*]}] [get_ports short_in] [get_ports swap] [get_ports en]]
set_output_delay -clock clk -max 850 $phase_outputs
set_output_delay -clock clk -min 0 $phase_outputs

# held code and flags to pins
set pin_outputs [list [get_ports {trim_out[*]}] [get_ports cal_done] [get_ports cal_clip]]
set_output_delay -clock clk -max 400 $pin_outputs
set_output_delay -clock clk -min 0 $pin_outputs
