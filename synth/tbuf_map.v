module \$_TBUF_ (input A, input E, output Y);
    wire enable_b;
    zd_inv_2 enable_inverter (.A(E), .Y(enable_b));
    `DRIVER driver (.`DATA_PIN(A), .`ENABLE_PIN(enable_b), .`OUTPUT_PIN(Y));
endmodule
