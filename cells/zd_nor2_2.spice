* zd_nor2_2 pre-drive nor, Y = !(A | B)
.subckt zd_nor2_2 A B VGND VNB VPB VPWR Y

* pull-down
Xa_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xb_n Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2

* stack, B next to VPWR
Xb_p stack B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xa_p Y A stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
.ends
