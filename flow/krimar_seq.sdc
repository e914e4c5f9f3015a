# ------------------------------------------------------------------------------
# krimar_seq.sdc    sequencer timing constraints
# ------------------------------------------------------------------------------

# Clock
create_clock -name clk -period 50.0 [get_ports clk]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive, load and derate
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# rst_n is released on a clock edge by the user's logic, which gets a fifth
# of the period.
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# cmp_q is launched by the strobe on the rising edge and taken on the falling
# one. The latch decides 1 mV in under 4 ns at the slow corner, and 10 ns
# leaves room for smaller inputs and for the clock generator.
set_input_delay {*}$outside -max 10.0 [get_ports cmp_q]
set_input_delay {*}$outside -min 0.0 [get_ports cmp_q]

# read_en, margin_en and tap_sel are asynchronous. read_en enters a two-flop
# synchroniser, and the other two the mode register, whose every code is a
# whole read mode. Their delays only give the ports a clock; their wires to
# the first flops are bounded, and the path from read_en to leg_en keeps the
# single-cycle check.
set asynchronous [get_ports {read_en margin_en tap_sel[*]}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous -to [all_registers -data_pins]
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The user takes busy, data, pass and their valid bits on the next rising
# edge, and the analog path switches on it too (cds_en gates the strobe
# clock, so it must settle while clk is low). Either side gets a fifth of
# the period.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
