`timescale 1ns/1ps

module zd_nand2_2 (
    input A,
    input B,
    output Y
);
    nand (Y, A, B);

    specify
        // delays of zone_drift_own_tt_025C_1v80 at 0.15 ns and 0.01 pF beyond the output's own, written by zone-drift specify
        (A -=> Y) = (0.1179, 0.0832);
        (B -=> Y) = (0.1268, 0.0813);
    endspecify
endmodule
