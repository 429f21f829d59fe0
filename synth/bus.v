`timescale 1ns/1ps

module bus (
    input  wire [1:0] sel,
    input  wire [7:0] d0,
    input  wire [7:0] d1,
    output wire [7:0] lines,
    output wire [7:0] q
);
    wire enable0 = sel == 2'b01;
    wire enable1 = sel == 2'b10;

    assign lines = enable0 ? d0 : 8'bz;
    assign lines = enable1 ? d1 : 8'bz;

    // the receivers are library cells here already, so both netlists share them
    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : receiver
            zd_rx_inv rx (.A(lines[bit_index]), .Y(q[bit_index]));
        end
    endgenerate
endmodule
