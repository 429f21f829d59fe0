.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
X0 a_n A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 pull_up TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Z a_n pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 pull_down te VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 Z a_n pull_down VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z
X0 te_b TE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 te_b TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 pull_up te_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X3 Z A pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 pull_down TE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Z A pull_down VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__einvp_2 A TE VGND VNB VPB VPWR Z
X0 te_b TE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 te_b TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 pull_up te_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Z A pull_up VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 pull_down TE VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Z A pull_down VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
