`timescale 1ns/1ps

module sky130_fd_sc_hd__einvp_1 (input A, input TE, output Z);
    notif1 (Z, A, TE);
endmodule
