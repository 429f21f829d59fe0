module flop (
    input  wire clock,
    input  wire d,
    output reg  q
);
    always @(posedge clock) q <= d;
endmodule
