`timescale 1ns/1ps

module zd_nor2_2 (
    input A,
    input B,
    output Y
);
    nor (Y, A, B);

    specify
        // delays of zone_drift_own_tt_025C_1v80 at 0.15 ns and 0.01 pF beyond the output's own, written by zone-drift specify
        (A -=> Y) = (0.1606, 0.0659);
        (B -=> Y) = (0.1715, 0.0733);
    endspecify
endmodule
