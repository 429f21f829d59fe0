* zd_ebufn_4 with the enable nfet of its nand narrowed to 0.55 um
.subckt zd_ebufn_4_narrow_nand A TE_B VGND VNB VPB VPWR Z

* enable inverter
Xenable_n enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xenable_p enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2

* nand of A and enable, pull-up gate
Xnand_a_n up_gate A nand_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xnand_enable_n nand_stack enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=2
Xnand_a_p up_gate A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xnand_enable_p up_gate enable VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2

* nor of A and TE_B, pull-down gate
Xnor_a_n down_gate A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xnor_te_b_n down_gate TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xnor_te_b_p nor_stack TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xnor_a_p down_gate A nor_stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2

* output stage
Xpull_up Z up_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xpull_down Z down_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
.ends
