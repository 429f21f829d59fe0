`timescale 1ns/1ps

module sky130_fd_sc_hd__ebufn_2 (input A, input TE_B, output Z);
    bufif0 (Z, A, TE_B);
endmodule
