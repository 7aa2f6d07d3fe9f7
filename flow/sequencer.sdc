# blellip sequencer constraints

set period 750.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [get_ports {clk test por_n}]

# TEST and the power-on reset are asynchronous to CLK
# Their release at any point of the period is safe, because the count then starts one clock early or late
# with STROBE and the toggle enable still low.
set_false_path -from [get_ports {test por_n}]

# STROBE within 3 ns of the rising edge, INJ within 20 ns of the falling edge
set_load 0.05 [get_ports {inj strobe}]
set_output_delay -clock clk -max [expr {$period - 3.0}] [get_ports strobe]
set_output_delay -clock clk -min 0.0 [get_ports strobe]
set_output_delay -clock clk -clock_fall -max [expr {$period - 20.0}] [get_ports inj]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports inj]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
