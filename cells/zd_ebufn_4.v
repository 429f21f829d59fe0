`timescale 1ns/1ps

module zd_ebufn_4 (
    input A,
    input TE_B,
    output Z
);
    bufif0 (Z, A, TE_B);

    specify
        // delays of zone_drift_own_tt_025C_1v80 at 0.08 ns and 0.008 pF beyond the output's own, written by zone-drift specify
        if (~TE_B) (A +=> Z) = (0.0865, 0.1002);
        (TE_B => Z) = (0.1339, 0.1113, 0.0622, 0.1339, 0.1638, 0.1113);
    endspecify
endmodule
