.lib typ_corner
.param corner_shift=0
.model used_model.1 nmos level=54 lmin=0.1 lmax=0.2 vth0={used_vth+corner_shift}
.model used_model.2 nmos level=54 lmin=0.2 lmax=1
+ vth0={used_vth+corner_shift}
.model unused_model nmos level=54 vth0={unused_vth}
.model stray_model pmos level=54
.param trailing_scale=1
.endl typ_corner
