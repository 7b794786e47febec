* an inverter whose transistors the typ section defines
.subckt case_inv A Y VDD VSS
X0 Y A VSS VSS USED_FET w=0.65 l=0.15
X1 Y A VDD VDD used_fet w=1
+ l=0.15
.ends case_inv
