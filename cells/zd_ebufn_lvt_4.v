`timescale 1ns/1ps

module zd_ebufn_lvt_4 (
    input A,
    input TE_B,
    output Z
);
    bufif0 (Z, A, TE_B);

    specify
        // delays of zone_drift_own_tt_025C_1v80 at 0.08 ns and 0.008 pF beyond the output's own, written by zone-drift specify
        if (~TE_B) (A +=> Z) = (0.0802, 0.0837);
        (TE_B => Z) = (0.1283, 0.0920, 0.0578, 0.1283, 0.2174, 0.0920);
    endspecify
endmodule
