# Proves a mapped netlist equal to its design at every output, with the library's own cell functions.
yosys -import

foreach name {ASNEAR_DESIGN ASNEAR_TOP ASNEAR_LIBERTY ASNEAR_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "equiv.tcl: $name is not set"
    }
}
set top $::env(ASNEAR_TOP)

read_verilog -sv $::env(ASNEAR_DESIGN)
setattr -mod -unset keep_hierarchy
prep -top $top -flatten
yosys rename $top gold
design -stash gold

read_liberty $::env(ASNEAR_LIBERTY)
read_verilog $::env(ASNEAR_NETLIST)
prep -top $top -flatten
yosys rename $top gate
design -stash gate

design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
# every output equal for every input: a SAT proof over the miter of both
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts miter
