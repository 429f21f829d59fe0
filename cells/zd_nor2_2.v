`timescale 1ns/1ps

module zd_nor2_2 (
    input A,
    input B,
    output Y
);
    nor (Y, A, B);
endmodule
