# Longest path to an output of a mapped design, with no wire load; asnear.timedpath sets the environment.
# ASNEAR_SLEW is in ns and ASNEAR_LOAD in pF. ASNEAR_WHEN 1 times with the groups that have `when` and leaves out
# each cell's default group; ASNEAR_CASE ("port level ...") holds inputs by case analysis and reports the path
# from ASNEAR_FROM to ASNEAR_TO with the edges ASNEAR_FROM_EDGE and ASNEAR_TO_EDGE.
foreach name {ASNEAR_LIBERTY ASNEAR_NETLIST ASNEAR_TOP ASNEAR_SLEW ASNEAR_LOAD ASNEAR_WHEN} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timed_path.tcl: $name is not set"
        exit 1
    }
}

if {$::env(ASNEAR_WHEN) eq "1"} {
    set sta_cond_default_arcs_enabled 0
} elseif {$::env(ASNEAR_WHEN) ne "0"} {
    puts "timed_path.tcl: ASNEAR_WHEN is $::env(ASNEAR_WHEN), not 0 or 1"
    exit 1
}
read_liberty $::env(ASNEAR_LIBERTY)
read_verilog $::env(ASNEAR_NETLIST)
link_design $::env(ASNEAR_TOP)
set_cmd_units -time ns -capacitance pF
set_input_transition $::env(ASNEAR_SLEW) [all_inputs]
set_load $::env(ASNEAR_LOAD) [all_outputs]

if {[info exists ::env(ASNEAR_CASE)] && $::env(ASNEAR_CASE) ne ""} {
    foreach {port value} $::env(ASNEAR_CASE) {
        set_case_analysis $value [get_ports $port]
    }
    report_checks -path_delay max -unconstrained -fields {slew cap input_pins} -digits 6 \
        -$::env(ASNEAR_FROM_EDGE)_from [get_ports $::env(ASNEAR_FROM)] \
        -$::env(ASNEAR_TO_EDGE)_to [get_ports $::env(ASNEAR_TO)]
} else {
    report_checks -path_delay max -unconstrained -fields {slew cap input_pins} -digits 6 -to [all_outputs]
}
