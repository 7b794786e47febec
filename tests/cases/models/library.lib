* small model library for the reduction tests

.lib typ
.param supply_scale=1
.include "devices/fets.spice"
.endl typ

.lib missing_include
.param supply_scale=1
.include devices/absent.spice
.endl missing_include

.lib unclosed
.param supply_scale=1
.subckt open_fet d g s b
m0 d g s b open_model
.endl unclosed
