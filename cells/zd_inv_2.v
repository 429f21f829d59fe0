`timescale 1ns/1ps

module zd_inv_2 (
    input A,
    output Y
);
    not (Y, A);

    specify
        // delays of zone_drift_own_tt_025C_1v80 at 0.15 ns and 0.01 pF beyond the output's own, written by zone-drift specify
        (A -=> Y) = (0.1156, 0.0634);
    endspecify
endmodule
