`timescale 1ns/1ps

module zd_ebufn_4 (
    input A,
    input TE_B,
    output Z
);
    bufif0 (Z, A, TE_B);
endmodule
