# mix7 constraints, in the style of flow/chain5/constraint.sdc (the table of the specification,
# section 11), one command per row.
# Units are the library's own (sky130_fd_sc_hd header: time_unit 1ns, capacitive_load_unit 1 pf).
# Timing derate: none (1.0) -- this file holds no set_timing_derate command.
# No case analysis: the einvp_1 enables te0 and te1 and the mux2i_1 select s0 stay live, so that
# every cell arc (three-state enable and disable, non-unate select) keeps its delays and is
# annotated from the SDF.

# clock: virtual clock vclk, period 2.0 ns
create_clock -name vclk -period 2.0

# input delay: 0.0 ns on every input relative to vclk
set_input_delay 0.0 -clock vclk [get_ports {i0 i1 i2 i3 i4 i5 i6 i7 s0 te0 te1}]

# output delay: 0.0 ns on out0 and out1 relative to vclk
set_output_delay 0.0 -clock vclk [get_ports {out0 out1}]

# input transition: 0.05 ns on all inputs
set_input_transition 0.05 [all_inputs]

# load: 0.005 pF on all outputs
set_load 0.005 [all_outputs]
