* zd_einvp_4 push-pull tri-state inverter, Z = !A, enabled by TE high
.subckt zd_einvp_4 A TE VGND VNB VPB VPWR Z

* input and enable inverters
Xa_n a_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xa_p a_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xenable_n te_b TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xenable_p te_b TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2

* nand of !A and TE, pull-up gate
Xnand_a_n up_gate a_b nand_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xnand_te_n nand_stack TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xnand_a_p up_gate a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xnand_te_p up_gate TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2

* nor of !A and !TE, pull-down gate
Xnor_a_n down_gate a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xnor_te_b_n down_gate te_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xnor_te_b_p nor_stack te_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xnor_a_p down_gate a_b nor_stack VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2

* output stage
Xpull_up Z up_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m=2
Xpull_down Z down_gate VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
.ends
