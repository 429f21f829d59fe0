* zd_ebufn_io push-pull tri-state pad driver, Z = A, enabled by TE_B low
.subckt zd_ebufn_io A TE_B VGND VNB VPB VPWR Z

* enable inverter
Xenable_n enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xenable_p enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* nand of A and enable
Xnand_a_n up_nand A nand_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnand_enable_n nand_stack enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnand_a_p up_nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xnand_enable_p up_nand enable VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* pull-up gate chain
Xup_first_n up_buffer up_nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=5
Xup_first_p up_buffer up_nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=5
Xup_second_n up_gate up_buffer VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=12
Xup_second_p up_gate up_buffer VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 m=12

* nor of A and TE_B
Xnor_a_n down_nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnor_te_b_n down_nor TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnor_te_b_p nor_stack TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xnor_a_p down_nor A nor_stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

* pull-down gate chain
Xdown_first_n down_buffer down_nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=3
Xdown_first_p down_buffer down_nor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=3
Xdown_second_n down_gate down_buffer VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=9
Xdown_second_p down_gate down_buffer VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=9

* output stage
Xpull_up Z up_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=6.0 l=0.15 m=34
Xpull_down Z down_gate VGND VNB sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 m=7
.ends
