# Maps a small design onto a written library; asnear.mapping sets the environment.
yosys -import

foreach name {ASNEAR_DESIGN ASNEAR_TOP ASNEAR_LIBERTY ASNEAR_TECHMAP ASNEAR_GATES ASNEAR_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set top $::env(ASNEAR_TOP)

read_verilog -sv $::env(ASNEAR_DESIGN)
hierarchy -check -top $top
# a module that the design marks keep_hierarchy is mapped on its own and flattened after
synth -top $top -noabc
abc -g $::env(ASNEAR_GATES)
opt_clean
techmap -map $::env(ASNEAR_TECHMAP)
setattr -mod -unset keep_hierarchy
flatten -noscopeinfo
opt_clean
read_liberty -lib $::env(ASNEAR_LIBERTY)
hierarchy -check -top $top
check -assert
# a generic gate that techmap did not replace
select -assert-none t:\$*
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*
tee -o $::env(ASNEAR_OUT).stat stat
write_verilog -noattr $::env(ASNEAR_OUT).v
write_json $::env(ASNEAR_OUT).json
