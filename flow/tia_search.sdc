# port budgets from the clock tree's mean arrival
source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 25000 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set tester_pins [get_ports {rst_n test start mode trim_set[*] ofs_set[*]}]
set analog_pins [get_ports {trim[*] ofs[*] done search hold1 ofsphase}]

# drive and loads
# The tester drives CLK with 5 ns ramps and its other pins through 1 kohm into 1 pF, which gives
# 20 to 80 percent edges of 3.0 and 1.4 ns. COMP comes from the comparator's output inverter, and
# each output is a buf_2 with about 20 fF of the analog side on it.
set_input_transition 3.0 [get_ports clk]
set_input_transition 1.4 $tester_pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp]
set_load 0.020 $analog_pins

set outside [at_mean_arrival clk]

# comparator
# The StrongARM evaluates while CLK is low, so COMP can move from the falling edge on and is
# valid 5 us after it, to be taken at the next rising edge.
set_input_delay {*}$outside -clock_fall -min 0 [get_ports comp]
set_input_delay {*}$outside -clock_fall -max 5000 [get_ports comp]

# tester
# The tester moves its pins only from 2.5 us before to 7.5 us after a falling edge of CLK, at
# least 5 us from a rising edge. TEST low clears the search at once through search_clear_n, so
# only its return is timed, as a recovery.
set_input_delay {*}$outside -clock_fall -min -2500 $tester_pins
set_input_delay {*}$outside -clock_fall -max 7500 $tester_pins

# analog pins
# Every output must be at its pin 2.5 us after the rising edge, which leaves the channel 10 us to
# settle before the comparator decides at the falling edge. Each offset trial is held for a
# further period, which this budget does not count.
set_output_delay {*}$outside -clock_fall -min 0 $analog_pins
set_output_delay {*}$outside -clock_fall -max 10000 $analog_pins

# TRIM_SET and OFS_SET reach TRIM and OFS only with TEST low, when no search runs, and TEST or
# RST_N low ends a search at once. No decision depends on these pins holding across a falling
# edge, so their paths to the analog pins keep only the setup check.
set_false_path -hold -from $tester_pins -to $analog_pins
