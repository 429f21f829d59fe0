* zd_nand2_2 pre-drive nand, Y = !(A & B)
.subckt zd_nand2_2 A B VGND VNB VPB VPWR Y

* stack, A next to Y
Xa_n Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xb_n stack B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2

* pull-up
Xa_p Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xb_p Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
.ends
