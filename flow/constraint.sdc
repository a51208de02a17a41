# ------------------------------------------------------------------------------
# constraint.sdc                 Timing constraints of lofsartwin_logic
# ------------------------------------------------------------------------------

current_design lofsartwin_logic

set period         16.667
set control_budget 2.5

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The DAC and tree controls are timed against a virtual clock whose rising edge
# lies control_budget after the falling edge of clk, so the required time of
# every control reads as that falling edge plus the budget.

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
create_clock -name control_strobe -period $period \
    -waveform [list [expr {$period / 2 + $control_budget}] [expr {$period + $control_budget}]]

set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Design rules
# ------------------------------------------------------------------------------
# Neither the platform nor the Liberty views limit fanout, so the constraints
# set one for the repair and the fanout check to hold. 16 stays above the
# clock tree's leaf fanout (11), which the tree builder sets on its own.

set_max_fanout 16 [current_design]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The comparator decides within 3 ns of the rising edge through its clock gate.
# rst_n is asynchronous and is released through the two-stage synchroniser.

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2    -pin Y [get_ports {decision_a decision_b rst_n}]

set_input_delay -clock clk -max 3.5 [get_ports {decision_a decision_b}]
set_input_delay -clock clk -min 0.5 [get_ports {decision_a decision_b}]
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each control drives up to two interface cells (inv_2 and buf_2 on a coarse
# code bit, 5.7 fF at ss) and about 10 fF of wire to the channel.

set controls [get_ports {track_a track_b compare_enable_a compare_enable_b code_a[*] code_b[*]}]
set words    [get_ports {data[*] data_valid data_channel}]

set_load 0.016 [all_outputs]

set_output_delay -clock control_strobe 0 $controls

# The receiver in the microcontroller gets the second half of the cycle for
# its wiring and setup, and holds on its own clock tree.
set_output_delay -clock clk -max [expr {$period / 2}] $words
set_output_delay -clock clk -min 0 $words
