`timescale 1ns / 1ps
// column_model: real-number model of abode-column's analog loop (FIRST CUT: the ideal loop of
// column/decimate.py with the committed gains; the non-idealities come next). The interface
// is fixed: column_seq (rtl/column_seq.sv) drives RST_INT and reads D0..D2, as in the macro.
//
// Per rising CLK edge, both integrators delaying:
//   RST_INT high at the edge: x1 = x2 = 0
//   else:                     x2 += c2*x1;  x1 += c1*(U - v),  v the DAC level of the last decisions
//   then y = b*U + k1*x1 + k2*x2 and D_i = (y > th_i), th = -0.6, 0, +0.6 V, after the edge
// so that column_seq, which registers D at the next edge, sees decision n at edge E(3+n).
module column_model (
    input  logic CLK,
    input  logic RST_INT,
    input  real  U,        // differential input (V)
    output logic D0,
    output logic D1,
    output logic D2
);
    real c1 = 1.0, c2 = 3.0 / 7.0, k1 = 2.0, k2 = 2.0, b = 1.0;  // column/gains.toml
    real span = 0.9;                                             // VREFP - VREFN (V)
    real x1 = 0.0, x2 = 0.0, y, v;

    initial begin D0 = 1'b0; D1 = 1'b0; D2 = 1'b0; end

    always @(posedge CLK) begin
        v = span * (2.0 * (int'(D0) + int'(D1) + int'(D2)) - 3.0) / 3.0;  // int: a 1-bit sum would wrap
        if (RST_INT) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            x2 = x2 + c2 * x1;
            x1 = x1 + c1 * (U - v);
        end
        y = b * U + k1 * x1 + k2 * x2;
        D0 <= (y > -0.6);
        D1 <= (y > 0.0);
        D2 <= (y > 0.6);
    end
endmodule
