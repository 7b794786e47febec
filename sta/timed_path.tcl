# Longest path to an output of a mapped design, with no wire load; asnear.timedpath sets the environment.
# ASNEAR_SLEW is in ns and ASNEAR_LOAD in pF. ASNEAR_WHEN 1 times with the groups that have `when` and leaves out
# each cell's default group. ASNEAR_CASE ("port level ...") holds inputs by case analysis. ASNEAR_FROM with
# ASNEAR_FROM_EDGE, and ASNEAR_TO with ASNEAR_TO_EDGE (rise, fall or any), narrow the paths reported.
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

proc given {name} {
    return [expr {[info exists ::env($name)] && $::env($name) ne ""}]
}
if {[given ASNEAR_CASE]} {
    foreach {port value} $::env(ASNEAR_CASE) {
        set_case_analysis $value [get_ports $port]
    }
}
set ends [list -to [all_outputs]]
if {[given ASNEAR_FROM]} {
    lappend ends -$::env(ASNEAR_FROM_EDGE)_from [get_ports $::env(ASNEAR_FROM)]
}
if {[given ASNEAR_TO]} {
    set edge $::env(ASNEAR_TO_EDGE)
    set ends [lreplace $ends 0 1 [expr {$edge eq "any" ? "-to" : "-${edge}_to"}] [get_ports $::env(ASNEAR_TO)]]
}
report_checks -path_delay max -unconstrained -fields {slew cap input_pins} -digits 6 {*}$ends
