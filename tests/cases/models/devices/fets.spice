* the corner file lies beside this one, not beside library.lib
.param used_vth=0.4
+ unused_vth=0.5
.option scale=1.0u

.subckt used_fet d g s b w=1 l=0.15
m0 d g s b used_model w={w} l={l}
.ends used_fet

.subckt unused_fet d g s b
m0 d g s b unused_model
.ends unused_fet

.lib 'corners.lib' typ_corner
