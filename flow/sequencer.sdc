current_design sequencer

# auto-zero clock, 100 kHz
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derate, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# en, overload and guard are asynchronous to clk and reach asynchronous set and clear pins, and
# was_cut's input through phi_b, which was_cut holds a whole period before it is read. They get a
# bound of 5 ns from the pin to every register instead of an input delay, and no removal check:
# the synchronisers and the registered arming after them take the release edge.
set asynchronous [get_ports {en overload guard}]
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# phase requests and ready reach the drivers within 5 ns of the clock edge
set_output_delay -clock clk -max 9995 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
