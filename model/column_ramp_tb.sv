`timescale 1ns / 1ps
// column_ramp_tb: DC inputs through the model of the loop (column_model), the sequencer RTL
// (column_seq) and the CoI2 decimator (column_decim), one frame each, in Icarus (-g2012).
//
// Plusargs:  +out=FILE     the ramp record (column/ramp.py's CSV: input_v,output_v)
//            +points=N     inputs u_k = lo + (hi - lo)*k/(N - 1), k = 0..N-1 (N = 1: lo alone)
//            +lo=V +hi=V   the ends (V differential)
//            +params=FILE  read by column_model (none: the ideal loop)
//            +rot=0|1      ROT, held through the run: 1 rotates the first DAC's units
//                          (architecture.md section 9); anything else stops the run
// For each input: the model's U is set, START is raised for one edge, and the decimator's SUM
// is read at DONE: u_hat = 0.9*(SUM - 3120)/3120 V (rtl/column_decim.sv). At the end it prints
// `max_abs_x1_v` and `max_abs_x2_v`, the model's largest |x1|, |x2| over all frames, and
// `frames`. READY not up within 40 edges of PD's fall, or a frame that never ends (no DONE
// within 200 edges), stops the run with $fatal: the run is bounded by edges, not by time.
// The sequencer's pointer R0..R2 and the model's own R must agree just before every CLK rise
// (each steers the DAC of the coming phi2 in its own view); a difference stops the run.
module column_ramp_tb;
    localparam real T = 78.125;          // 12.8 MHz
    localparam real SPAN = 0.9;          // VREFP - VREFN (V)
    logic CLK = 1'b0, PD, START = 1'b0;  // PD from unknown: its rise resets column_seq
    logic ROT = 1'b0;                    // set from +rot before the first edge
    logic D0, D1, D2, CODE0, CODE1, VALID, READY, RST_INT, DONE, R0, R1, R2;
    logic [2:0] R;
    logic [12:0] SUM;
    real U = 0.0;

    column_seq seq (.CLK, .PD, .START, .ROT, .D0, .D1, .D2, .CODE0, .CODE1, .VALID, .READY,
                    .RST_INT, .R0, .R1, .R2);
    column_model dut (.CLK, .RST_INT, .ROT, .U, .D0, .D1, .D2, .R);
    column_decim decim (.CLK, .PD, .VALID, .CODE({CODE1, CODE0}), .SUM, .DONE);

    always #(T / 2) CLK = ~CLK;

    // from READY on (column_seq out of its reset), half a cycle after each fall
    always @(negedge CLK)
        if (READY === 1'b1 && {R2, R1, R0} !== R)
            $fatal(1, "column_ramp_tb: at %0t the sequencer's pointer R2..R0 = %b%b%b, the model's %b",
                   $time, R2, R1, R0, R);

    initial begin
        string out, rot;
        int points, fd, waited;
        real lo, hi, u_hat;
        if (!$value$plusargs("out=%s", out)) $fatal(1, "column_ramp_tb: give +out=FILE");
        if (!$value$plusargs("rot=%s", rot) || (rot != "0" && rot != "1"))
            $fatal(1, "column_ramp_tb: give +rot=0 or +rot=1");
        ROT = (rot == "1");
        if (!$value$plusargs("points=%d", points) || points < 1)
            $fatal(1, "column_ramp_tb: give +points=N, N >= 1");
        if (!$value$plusargs("lo=%f", lo)) $fatal(1, "column_ramp_tb: give +lo=V");
        hi = lo;
        if (points > 1 && !$value$plusargs("hi=%f", hi)) $fatal(1, "column_ramp_tb: give +hi=V");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "column_ramp_tb: cannot write '%s'", out);
        $fdisplay(fd, "input_v,output_v");
        #1 PD = 1'b1;
        #(T / 4) PD = 1'b0;
        waited = 0;
        while (READY !== 1'b1) begin             // column_seq: READY at the 16th edge
            @(posedge CLK);
            #1;
            if (++waited > 40) $fatal(1, "column_ramp_tb: READY not high 40 edges after PD fell");
        end
        for (int k = 0; k < points; k++) begin
            @(negedge CLK);
            U = (points > 1) ? lo + (hi - lo) * k / (points - 1) : lo;
            START = 1'b1;
            @(negedge CLK);
            START = 1'b0;
            waited = 0;
            do begin
                @(posedge CLK);
                #1;
                waited++;
                if (waited > 200) $fatal(1, "column_ramp_tb: no DONE at input %0d", k);
            end while (DONE !== 1'b1);
            u_hat = SPAN * ($itor(SUM) - 3120.0) / 3120.0;
            $fdisplay(fd, "%.9f,%.9f", U, u_hat);
        end
        $fclose(fd);
        $display("frames = %0d", points);
        $display("max_abs_x1_v = %.6f", dut.peak_x1);
        $display("max_abs_x2_v = %.6f", dut.peak_x2);
        $finish;
    end
endmodule
