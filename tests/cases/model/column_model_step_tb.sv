`timescale 1ns / 1ps
// Test harness of column_model (tests/test_model.py): drives CLK, RST_INT, ROT and U directly,
// one reset edge then +cycles=N integrating edges at the input +u=V, and prints after each edge
// `edge k x1 x2 D0 D1 D2 R2R1R0` with the model's state. +params=FILE as for the model.
// +rot=0|1 holds ROT (0 when not given); +rot=z leaves it undriven, which the model must refuse.
module column_model_step_tb;
    logic CLK = 1'b0, RST_INT = 1'b1, ROT = 1'b0;
    logic D0, D1, D2;
    logic [2:0] R;
    real U = 0.0;
    int cycles;
    string rot;
    column_model dut (.CLK, .RST_INT, .ROT, .U, .D0, .D1, .D2, .R);
    initial begin
        if (!$value$plusargs("u=%f", U)) $fatal(1, "give +u=V");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "give +cycles=N");
        if ($value$plusargs("rot=%s", rot)) begin
            if (rot == "1") ROT = 1'b1;
            else if (rot == "z") ROT = 1'bz;
            else if (rot != "0") $fatal(1, "give +rot=0, 1 or z");
        end
        for (int k = 0; k <= cycles; k++) begin
            #10 CLK = 1'b1;
            #1 $display("edge %0d %.15e %.15e %b %b %b %b", k, dut.x1, dut.x2, D0, D1, D2, R);
            RST_INT = 1'b0;
            #9 CLK = 1'b0;
        end
        $finish;
    end
endmodule
