`timescale 1ns/1ps

module proof;
    logic [1:0] sel;
    logic [7:0] d0, d1;
    wire [7:0] rtl_lines, rtl_q, mapped_lines, mapped_q;
    logic [1:0] selects [4] = '{2'b01, 2'b10, 2'b00, 2'b11};
    int vectors = 0;
    int mismatches = 0;

    bus rtl (.sel(sel), .d0(d0), .d1(d1), .lines(rtl_lines), .q(rtl_q));
    bus_mapped mapped (.sel(sel), .d0(d0), .d1(d1), .lines(mapped_lines), .q(mapped_q));

    task automatic apply(input logic [1:0] select, input logic [7:0] pattern);
        logic [7:0] expected;
        sel = select;
        d0 = pattern;
        d1 = ~pattern;
        #1;
        vectors++;
        case (select)
            2'b01: expected = d0;
            2'b10: expected = d1;
            default: expected = 8'bz;
        endcase
        if (rtl_lines !== expected || mapped_lines !== expected || rtl_q !== mapped_q) begin
            mismatches++;
            $display("proof: vector %0d sel=%b d0=%b d1=%b: lines expected %b rtl %b mapped %b, q rtl %b mapped %b",
                     vectors, sel, d0, d1, expected, rtl_lines, mapped_lines, rtl_q, mapped_q);
        end
    endtask

    // every select value with every data bit both ways
    initial begin
        foreach (selects[i]) begin
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                apply(selects[i], 8'b1 << bit_index);
                apply(selects[i], ~(8'b1 << bit_index));
            end
        end
        if (mismatches) begin
            $display("proof: %0d of %0d vectors differ", mismatches, vectors);
            $display("proof: the mapped netlist differs from the RTL");
            $fatal(1);
        end
        $display("proof: %0d vectors, the mapped netlist equals the RTL", vectors);
        $finish;
    end
endmodule
