# chain5 constraints: the table of the specification, section 11, one command per row.
# Units are the library's own (sky130_fd_sc_hd header: time_unit 1ns, capacitive_load_unit 1 pf).
# Timing derate: none (1.0) -- this file holds no set_timing_derate command, and the sky130hd
# platform of the OpenROAD flow ships no derate.tcl, so every derate factor stays at 1.0.

# clock: virtual clock vclk, period 2.0 ns
create_clock -name vclk -period 2.0

# input delay: 0.0 ns on in0..in4 relative to vclk
set_input_delay 0.0 -clock vclk [get_ports {in0 in1 in2 in3 in4}]

# output delay: 0.0 ns on out0..out4 relative to vclk
set_output_delay 0.0 -clock vclk [get_ports {out0 out1 out2 out3 out4}]

# input transition: 0.05 ns on all inputs
set_input_transition 0.05 [all_inputs]

# load: 0.005 pF on all outputs
set_load 0.005 [all_outputs]

# case analysis: en = 1
set_case_analysis 1 [get_ports en]
