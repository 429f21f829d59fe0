`timescale 1ns/1ps

module zd_ebufn_io (
    input A,
    input TE_B,
    output Z
);
    bufif0 (Z, A, TE_B);

    specify
        // delays of zone_drift_own_tt_025C_1v80 at 0.08 ns and 0.15 pF beyond the output's own, written by zone-drift specify
        if (~TE_B) (A +=> Z) = (0.3055, 0.3213);
        (TE_B => Z) = (0.3513, 0.3267, 0.1968, 0.3513, 0.3340, 0.3267);
    endspecify
endmodule
