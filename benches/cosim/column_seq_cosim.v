// column_seq under d_cosim
// One input and one output vector, declared ascending: the first node of the d_cosim
// instance's bracket list maps to the leftmost bit.
`timescale 1ns / 1ps
module column_seq_cosim (
    input  wire [0:6] in,
    output wire [0:7] out
);
    column_seq seq (
        .CLK(in[0]), .PD(in[1]), .START(in[2]), .ROT(in[3]), .D0(in[4]), .D1(in[5]), .D2(in[6]),
        .CODE0(out[0]), .CODE1(out[1]), .VALID(out[2]), .READY(out[3]), .RST_INT(out[4]),
        .R0(out[5]), .R1(out[6]), .R2(out[7])
    );
endmodule
