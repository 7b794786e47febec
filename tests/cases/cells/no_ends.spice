* test input: the first subcircuit lacks its .ends, so a reader that looks for the next .ends runs into the second cell
.subckt open_xor A B VGND VNB VPB VPWR X
X0 a_35_297# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

.subckt closed_xor A B VGND VNB VPB VPWR X
X0 a_35_297# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt last_xor A B VGND VNB VPB VPWR X
X0 a_35_297# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
