# ----------------------------------------------------------------------------
# lna_ctrl.sdc : pin-to-pin budgets of lna_ctrl
# ----------------------------------------------------------------------------

current_design lna_ctrl

set period 20.0
set budget 0.4

# lna_ctrl has no clock, so a virtual clock times the pin-to-pin paths
create_clock -name virtual -period $period

set_input_delay  [expr {$period * $budget}] -clock virtual [all_inputs]
set_output_delay [expr {$period * $budget}] -clock virtual [all_outputs]

# Pads through 50 ohm with 1 ns edges
set_input_transition 1.0 [all_inputs]

# Output loads
# Gate area of the switches each output drives, at 9 fF/um2, plus 20 fF of
# wire across the macro. en_b carries the wide base and VCAS switches.
foreach {port load} {
    en          0.023
    en_b        0.410
    sen         0.021
    sen_b       0.028
    tsel_b[0]   0.033
    tsel_b[1]   0.045
    tsel_b[2]   0.070
    tsel_b[3]   0.121
} {
    set_load $load [get_ports $port]
}

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
