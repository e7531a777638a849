# ----------------------------------------------------------------------------
# constraint.sdc : search logic timing at 100 MHz
# ----------------------------------------------------------------------------

current_design bamtiq_cal

set period 10.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Once the tree is built, port delays count from a register's clock pin.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set reference [list -reference_pin [lindex [all_registers -clock_pins] 0]]
} else {
    set reference {}
}

# t8 comes from the macro's flip-flop on the same clock
set_input_delay -clock clk -max 3.0 {*}$reference [get_ports t8]
set_input_delay -clock clk -min 0.3 {*}$reference [get_ports t8]

# trim and sel_ref go to the macro, ready and cal_fail to the system
set outputs [get_ports {trim[*] sel_ref ready cal_fail}]
set_output_delay -clock clk -max 3.0 {*}$reference $outputs
set_output_delay -clock clk -min 0.0 {*}$reference $outputs

# Asynchronous inputs: cal and vtiq_ok pass two-flop synchronisers, and every
# register that rst_n clears reloads its reset value while the synchronised
# vtiq_ok is low, except cal_fail, which holds it until a check ends, so a
# release at any phase is safe. They keep a bound.
set asynchronous [get_ports {cal vtiq_ok rst_n}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
