* test input: a subcircuit whose device card lacks its model name
.subckt garbled_xor A B VGND VNB VPB VPWR X
X0 a_35_297# A VGND VNB w=650000u l=150000u
.ends
