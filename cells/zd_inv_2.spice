* zd_inv_2 pre-drive inverter, Y = !A
.subckt zd_inv_2 A VGND VNB VPB VPWR Y
Xa_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xa_p Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
.ends
