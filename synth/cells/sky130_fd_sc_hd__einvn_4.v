`timescale 1ns/1ps

module sky130_fd_sc_hd__einvn_4 (input A, input TE_B, output Z);
    notif0 (Z, A, TE_B);
endmodule
