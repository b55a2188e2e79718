set clk_period 1000

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# comp is asynchronous and clocks the capture flop, so that a pulse shorter
# than a clk period is kept. It has no period of its own. The value given
# here only sets the waveform of its pulse-width checks.
create_clock -name comp -period $clk_period [get_ports comp]

# Every path between comp and clk ends in a two-flop synchroniser (comp into
# comp_meta, caught into caught_meta), or is the clear of the capture flop
# from armed, which is released only after two low samples of comp.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks comp]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {comp pd}]
set_load 0.02 [get_ports {hit rst pre}]

# OUTPUTS
set_output_delay -clock clk -max 200 [get_ports {hit rst pre}]
set_output_delay -clock clk -min 0 [get_ports {hit rst pre}]

# pd is asynchronous to clk. Its delay to the clock gate and to the release
# flops' resets is bounded to a tenth of the low phase of clk, and it has no
# hold or removal check.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay 50 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
