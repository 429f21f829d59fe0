(* blackbox *)
module zd_inv_2 (input A, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Y);
endmodule

(* blackbox *)
module zd_nand2_2 (input A, input B, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Y);
endmodule

(* blackbox *)
module zd_nor2_2 (input A, input B, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Y);
endmodule

(* blackbox *)
module zd_rx_inv (input A, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Y);
endmodule

(* blackbox *)
module zd_ebufn_4 (input A, input TE_B, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Z);
endmodule

(* blackbox *)
module zd_ebufn_lvt_4 (input A, input TE_B, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Z);
endmodule

(* blackbox *)
module zd_ebufn_io (input A, input TE_B, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Z);
endmodule

(* blackbox *)
module zd_einvp_4 (input A, input TE, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Z);
endmodule

(* blackbox *)
module sky130_fd_sc_hd__ebufn_2 (input A, input TE_B, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Z);
endmodule

(* blackbox *)
module sky130_fd_sc_hd__einvp_1 (input A, input TE, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Z);
endmodule

(* blackbox *)
module sky130_fd_sc_hd__einvn_4 (input A, input TE_B, input VGND = 1'b0, input VNB = 1'b0, input VPB = 1'b1, input VPWR = 1'b1, output Z);
endmodule
