`timescale 1ns / 1ps
// column_decim: CoI2 decimator of the column logic (a reference beside the macro, not in it).
//
// Two cascaded accumulators over the 64 valid codes of a frame (code_n, n = 0..63):
//   acc1 after code n = sum(code_m, m <= n)
//   acc2 after code n = sum(acc1 after code m, m <= n)
// so that after the last code acc2 = sum((64 - n)*code_n): the weights w_n = 64 - n of
// column/decimate.py (sum 2080). SUM = acc2 lies in 0..6240 (13 bits); the decimated input
// is u_hat = 0.9 V*(SUM - 3120)/3120, which column/decimate.py computes from the same codes.
//
// CODE and VALID are column_seq's registered outputs, sampled at the next rising CLK edge.
// The first edge that finds VALID low after a frame loads SUM and raises DONE for one cycle
// (column_seq keeps VALID low for at least three edges between frames). PD clears all.
module column_decim (
    input  logic        CLK,
    input  logic        PD,
    input  logic        VALID,
    input  logic [1:0]  CODE,
    output logic [12:0] SUM,
    output logic        DONE
);
    logic [7:0]  acc1;   // at most 3*64 = 192: 8 bits (7 bits wrapped past 127, from u = +0.3 V up)
    logic [12:0] acc2;   // at most 6240
    logic        busy;   // a code of this frame has been taken

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            acc1 <= '0;
            acc2 <= '0;
            busy <= 1'b0;
            SUM  <= '0;
            DONE <= 1'b0;
        end else if (VALID) begin
            acc1 <= acc1 + 8'(CODE);
            acc2 <= acc2 + 13'(acc1) + 13'(CODE);
            busy <= 1'b1;
            DONE <= 1'b0;
        end else begin
            DONE <= busy;
            if (busy) SUM <= acc2;
            acc1 <= '0;
            acc2 <= '0;
            busy <= 1'b0;
        end
    end
endmodule
