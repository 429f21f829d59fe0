`timescale 1ns/1ps

module zd_inv_2 (
    input A,
    output Y
);
    not (Y, A);
endmodule
