`timescale 1ns/1ps

module zd_einvp_4 (
    input A,
    input TE,
    output Z
);
    notif1 (Z, A, TE);

    specify
        // delays of zone_drift_own_tt_025C_1v80 at 0.08 ns and 0.008 pF beyond the output's own, written by zone-drift specify
        if (TE) (A -=> Z) = (0.1555, 0.1206);
        (TE => Z) = (0.0867, 0.1190, 0.1121, 0.0867, 0.1526, 0.1190);
    endspecify
endmodule
