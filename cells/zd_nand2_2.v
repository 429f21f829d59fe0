`timescale 1ns/1ps

module zd_nand2_2 (
    input A,
    input B,
    output Y
);
    nand (Y, A, B);
endmodule
