`timescale 1ns / 1ps
// Self-checking bench of column_seq (Icarus, -g2012). A reference written from the
// behaviour (edge index since PD fall, frame position k since E0), not from the counter, is
// compared with every output before each rising CLK edge; an unknown output counts as a
// failure. Directed parts: START held before READY, three back-to-back frames, PD in the
// middle of a frame; then 2000 cycles of random START, D and rare PD pulses.
module column_seq_tb;
    localparam real T = 78.125;           // 12.8 MHz
    logic CLK = 0, PD, START = 0, D0 = 0, D1 = 0, D2 = 0;
    logic CODE0, CODE1, VALID, READY, RST_INT;
    column_seq dut (.*);
    always #(T / 2) CLK = ~CLK;

    // reference: wake = edges since PD fell (saturating), k = frame position, -1 when idle
    int wake = 0, k = -1;
    logic [1:0] code_ref = 0;
    int seed = 42;                        // fixed seed
    int fails = 0, unknown = 0, frames = 0, valid_edges = 0;
    always @(posedge CLK or posedge PD)
        if (PD) begin wake <= 0; k <= -1; code_ref <= 0; end
        else begin
            if (wake < 1000) wake <= wake + 1;
            if (k >= 0 && k < 66) k <= k + 1;
            else if (wake >= 16 && START) begin k <= 0; frames <= frames + 1; end
            else k <= -1;
            code_ref <= (k >= 2 && k <= 65) ? D0 + D1 + D2 : 2'd0;  // next k in 3..66
        end

    task automatic check(string what);
        logic [4:0] got = {CODE1, CODE0, VALID, READY, RST_INT};
        logic [4:0] exp = {code_ref, (k >= 3 && k <= 66), (wake >= 16), !(k >= 2 && k <= 65)};
        if ($isunknown(got)) unknown++;
        if (got !== exp) begin
            fails++;
            if (fails <= 10) $display("FAIL %s t=%0t k=%0d wake=%0d got %b exp %b (CODE1 CODE0 VALID READY RST_INT)",
                                      what, $time, k, wake, got, exp);
        end
    endtask

    // check just before each rising edge; count VALID edges for the frame-length check
    always @(posedge CLK) begin
        check("edge");
        if (VALID === 1) valid_edges++;
    end
    // comparator bits change shortly after the CLK fall; START is set in the same place
    task automatic cycles(int n, bit rnd_start, bit rnd_pd);
        repeat (n) begin
            @(negedge CLK); #5;
            {D2, D1, D0} = $urandom(seed);
            if (rnd_start) START = ($urandom(seed) % 4) == 0;
            if (rnd_pd) PD = ($urandom(seed) % 300) == 0;
        end
    endtask

    initial begin
        #0.5 PD = 1;                              // from unknown: the reset test
        #0.5 check("PD high");
        cycles(3, 0, 0);
        check("PD high, CLK running");
        @(negedge CLK); #10 PD = 0; START = 1;   // START held from before READY: ignored
        cycles(16 + 3 * 67, 0, 0);               // wake-up, then three frames back to back
        START = 0;                               // seen at E67 of the third: no fourth
        cycles(2, 0, 0);
        if (frames != 3 || valid_edges != 3 * 64) begin
            fails++; $display("FAIL back-to-back: %0d frames, %0d VALID edges", frames, valid_edges);
        end
        cycles(30, 0, 0);                        // PD in the middle of the fourth frame
        START = 1; cycles(1, 0, 0); START = 0;
        cycles(20, 0, 0);
        #7 PD = 1; #1 check("PD mid-frame");
        cycles(2, 0, 0); PD = 0;
        cycles(2000, 1, 1);
        PD = 1; #1 check("final PD");
        $display("column_seq_tb: failures=%0d unknown_outputs=%0d frames=%0d", fails, unknown, frames);
        if (fails == 0 && unknown == 0 && frames > 20) $display("PASS");
        else $fatal(1, "FAIL");
        $finish;
    end
endmodule
