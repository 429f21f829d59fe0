`timescale 1ns/1ps

module zd_rx_inv (
    input A,
    output Y
);
    not (Y, A);
endmodule
