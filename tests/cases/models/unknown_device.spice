* an inverter whose pull-up no block of the library defines
.subckt case_inv A Y VDD VSS
X0 Y A VSS VSS used_fet w=0.65 l=0.15
X1 Y A VDD VDD other_fet w=1 l=0.15
.ends case_inv
