`timescale 1ns / 1ps
// Test harness of column_model (tests/test_model.py): drives CLK, RST_INT and U directly, one
// reset edge then +cycles=N integrating edges at the input +u=V, and prints after each edge
// `edge k x1 x2 D0 D1 D2` with the model's state. +params=FILE as for the model.
module column_model_step_tb;
    logic CLK = 1'b0, RST_INT = 1'b1;
    logic D0, D1, D2;
    real U = 0.0;
    int cycles;
    column_model dut (.CLK, .RST_INT, .U, .D0, .D1, .D2);
    initial begin
        if (!$value$plusargs("u=%f", U)) $fatal(1, "give +u=V");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "give +cycles=N");
        for (int k = 0; k <= cycles; k++) begin
            #10 CLK = 1'b1;
            #1 $display("edge %0d %.15e %.15e %b %b %b", k, dut.x1, dut.x2, D0, D1, D2);
            RST_INT = 1'b0;
            #9 CLK = 1'b0;
        end
        $finish;
    end
endmodule
