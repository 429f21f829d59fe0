`timescale 1ns/1ps

module zd_einvp_4 (
    input A,
    input TE,
    output Z
);
    notif1 (Z, A, TE);
endmodule
