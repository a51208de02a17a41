# ------------------------------------------------------------------------------
# timing.tcl                     Sign-off timing of the routed logic
# ------------------------------------------------------------------------------
# Lines that start with "result" are read by logic_flow.py, and every other
# line goes to its log.

set results $::env(FLOW_RESULTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set reports $::env(TIMING_REPORTS)

set corners  {tt_025C_1v80 ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}
set derated  {ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95}
set controls {track_a track_b compare_enable_a compare_enable_b code_a[*] code_b[*]}

# ------------------------------------------------------------------------------
# Design, corners and parasitics
# ------------------------------------------------------------------------------

read_db $results/6_final.odb

define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $liberty/sky130_fd_sc_hd__$corner.lib
}

read_sdc $::env(FLOW_SDC)
set_propagated_clock [get_clocks clk]

foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}

set period    [get_property [get_clocks clk] period]
set fall_edge [expr {$period / 2.0}]
puts "result period $period"

# ------------------------------------------------------------------------------
# Constraint coverage
# ------------------------------------------------------------------------------
# check_setup prints one warning for each problem it finds, so the lines
# between the markers must stay empty.

puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "check_setup end"

foreach port [all_outputs] {
    foreach corner $derated {
        if {[llength [find_timing_paths -to $port -path_delay max -scenes $corner]] == 0} {
            puts "result unconstrained [get_full_name $port] $corner"
        }
    }
}

# ------------------------------------------------------------------------------
# Slack with the derate of the constraints
# ------------------------------------------------------------------------------

proc worst_slack {corner delay} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

foreach corner $derated {
    puts "result slack $corner setup [worst_slack $corner max]"
    puts "result slack $corner hold [worst_slack $corner min]"
    report_checks -path_delay max -scenes $corner -group_path_count 1 \
        -format full_clock_expanded -digits 3 >> $reports/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -group_path_count 1 \
        -format full_clock_expanded -digits 3 >> $reports/hold_$corner.rpt
}

# ------------------------------------------------------------------------------
# Slew, capacitance and fanout limits
# ------------------------------------------------------------------------------
# Slew and capacitance take the limits of the Liberty views at every corner,
# and fanout the limit of the constraints. This OpenSTA crashes when it counts
# fanout with no limit set, so the limit is checked first.

if {[sta::max_fanout_check_limit] >= 1e29} {
    puts "result no_fanout_limit"
} else {
    puts "result electrical [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"
    report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/electrical.rpt
}

# ------------------------------------------------------------------------------
# Control budget
# ------------------------------------------------------------------------------
# worst control at the slow corner, with the falling edge and its budget
set path [lindex [find_timing_paths -to [get_ports $controls] -path_delay max \
                      -scenes ss_n40C_1v60] 0]
set last [lindex [get_property $path points] end]
set required [expr {[get_property $last arrival] + [get_property $path slack]}]
puts "result control_budget [expr {$required - $fall_edge}]"
report_checks -to [get_ports $controls] -path_delay max -scenes ss_n40C_1v60 \
    -format full_clock_expanded -digits 3 > $reports/control_ss_n40C_1v60.rpt

# ------------------------------------------------------------------------------
# Falling clock edge to each control, without derate
# ------------------------------------------------------------------------------

unset_timing_derate

foreach corner $corners {
    foreach port [get_ports $controls] {
        foreach delay {max min} {
            foreach path [find_timing_paths -to $port -path_delay $delay -scenes $corner] {
                set last [lindex [get_property $path points] end]
                puts "result control $corner [get_full_name $port] $delay [expr {[get_property $last arrival] - $fall_edge}]"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Track edges
# ------------------------------------------------------------------------------

foreach corner $corners {
    foreach port {track_a track_b} {
        foreach edge {rise fall} {
            foreach path [find_timing_paths -${edge}_to [get_ports $port] -path_delay max -scenes $corner] {
                set points [get_property $path points]
                set instances {}
                set cells     {}
                foreach point [lrange $points 0 end-1] {
                    set instance [get_cells -of_objects [get_property $point pin]]
                    if {[lindex $instances end] ne [get_full_name $instance]} {
                        lappend instances [get_full_name $instance]
                        lappend cells [get_property $instance ref_name]
                    }
                }
                set arrival [get_property [lindex $points end] arrival]
                puts "result track $corner $port $edge [expr {$arrival - $fall_edge}] $cells"
            }
        }
    }
}
