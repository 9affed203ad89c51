`timescale 1ns / 1ps
// column_logic_tb: self-checking bench of abode-column's logic (Icarus, -g2012), run by
// `python3 -m column.logic` (signoff bench "logic", make rtl-sim), which reads its summary line
// and its frame dump and checks every frame's SUM against column/decimate.py.
//
// Around: column_seq (rtl/column_seq.sv) drives RST_INT of the real-number model column_model
// (model/column_model.sv, no parameter file: its ideal defaults) and registers its decisions;
// column_decim (rtl/column_decim.sv) decimates column_seq's CODE and VALID. The model's ROT is
// the frame's mode as the reference registers it (the model's port wants it held through a
// frame); its own pointer R is compared with column_seq's R0..R2.
//
// Reference, written from the behaviour that column_seq's ports state and architecture sections 3
// and 9 give (edges counted since PD fell, frame position k since E0), not from its counter:
//   READY   high from the 16th rising CLK edge after PD fell
//   E0      an edge that finds START and READY high and no frame running (idle, or k = 66)
//   RST_INT low after E2..E65; VALID high after E3..E66
//   CODE    after Ek, k = 3..66: popcount(D0..D2) as the edge finds them (the model's decisions,
//           so the expected code sequence is what the model decides); else 0
//   DONE    high for one cycle after E68 (the first edge that finds VALID low after a frame),
//           SUM = sum((64 - n)*code_n) over the frame's 64 codes, held until the next DONE
//   mode    ROT as E0 finds it, for the whole frame (a change mid-frame waits for the next E0)
//   R0..R2  one-hot pointer p (R0: p = 0): after Ek, k = 3..66, of a frame whose mode is high,
//           p + popcount(D) mod 3, p as it was before Ek; else p = 0 (PD high, idle, the frame's
//           reset E0..E2, E67 on, mode low). p is kept here as an integer from the codes.
//   PD high clears all: CODE = 0, VALID = 0, READY = 0, RST_INT = 1, SUM = 0, DONE = 0,
//           R0..R2 = 1-0-0, and a frame that PD cuts short gives no DONE.
// All ten outputs of both blocks (CODE0, CODE1, VALID, READY, RST_INT, R0..R2, SUM, DONE) are
// compared with it just before every rising and falling CLK edge and 0.5 ns after every PD edge;
// a check with any difference is one failure, and each output that is X or Z at a check is one
// unknown output (from the first PD on: power-up leaves every register unknown until then,
// which is the reset test's starting point). The frame's mode register (column_seq's rot),
// which no output shows until a frame reads it, is counted with them. From the first rise after
// PD fell, the model's R (its own p, from the same decisions) must equal R0..R2 at every check
// too, one failure each time it does not (before that rise the model, which has no PD, has not
// yet seen the reset).
//
// Stimulus: every wait a count of CLK edges or a sub-cycle delay, random parts from fixed seeds.
// PD and START change at sub-cycle offsets after a rising edge (off(i): 0.5 ns to 0.5 ns before
// the next edge, so never on an edge):
//   1  power-up with every register unknown, PD high, CLK running
//   2  PD falls at each offset; START held from before READY (and through PD), raised at the
//      READY edge, or a one-cycle pulse later; held START gives frames back to back
//   3  PD pulses in the wake-up count after each of 0..17 edges, four widths (1 ns to 3 cycles)
//   4  one-cycle START pulses seen at each frame position E1..E69 of a running frame
//   5  START held, falling after E64..E68; START rising after E64..E68 and held
//   6  PD rising at each frame position E0..E69 (before RST_INT falls, inside, at E66..E69)
//   7  START together with PD: rising together, falling PD with rising START, START pulses
//      while PD is high, START falling at the READY edge
//   8  CLK stopped high, and low, while PD is high; PD falls with CLK stopped
//   9  ROT against START and PD, R0..R2 checked throughout:
//      a  held high through frames back to back and a single frame
//      b  toggled at each frame position E0..E69 of a running frame (no effect until the next
//         frame), both ways
//      c  changed one cycle before START, with START, one cycle after it (after E0: the frame
//         keeps the old mode, the back-to-back frame takes the new) and as a one-cycle pulse
//         with a one-cycle START, at each offset, rising and falling
//      d  changed while PD is high, with PD's fall and after each of 1..18 rises of the wake-up
//         count, START held, rising and falling
//      e  PD rising at each frame position E0..E69 of a frame with ROT high: ROT held, falling
//         with PD, falling during PD and rising with its fall, and a 1 ns PD pulse; then PD
//         with the clock stopped
//  10  random: START and ROT toggle, PD pulses of random width, random inputs (seeded; ROT from
//      a seed of its own, so START and PD follow the same sequence as without it)
// Inputs: a list (range edges, zero, ties at and beside +-0.3 V and +-0.6 V, the converter
// bench's three) for the first frames, then uniform in -0.8..+0.8 V and the list in turn.
// Output: one summary line (below) and logic_frames.txt, one line per DONE of column_decim:
// "frame I u=U rot=M sum=SUM codes=C... units=S..." with the frame's mode M (the reference's),
// the codes it took (VALID high) since VALID last rose and, for each code, the first DAC's unit
// selection that the DAC gate of clkgen makes from D and R0..R2 before the edge that
// registered it: unit j takes R0 d_j + R1 d_(j-1) + R2 d_(j-2), written as one digit
// s0 + 2 s1 + 4 s2. column/logic.py compares it with column/decimate.py's rotated_units.
module column_logic_tb;
    localparam real T = 78.125;                 // 12.8 MHz
    localparam int  CYCLES_RANDOM = 20000;

    logic CLK = 1'b0, PD, START = 1'b0, ROT = 1'b0;
    logic D0, D1, D2, CODE0, CODE1, VALID, READY, RST_INT, R0, R1, R2;
    logic [12:0] SUM;
    logic DONE;
    logic [2:0] m_r;          // the model's pointer, m_r[0] = (p == 0)
    logic r_rot = 1'b0;       // reference: the frame's mode (also the model's ROT)
    real U = 0.0;

    column_seq   seq   (.CLK, .PD, .START, .ROT, .D0, .D1, .D2, .CODE0, .CODE1, .VALID, .READY,
                        .RST_INT, .R0, .R1, .R2);
    column_model model (.CLK, .RST_INT, .ROT(r_rot), .U, .D0, .D1, .D2, .R(m_r));
    column_decim decim (.CLK, .PD, .VALID, .CODE({CODE1, CODE0}), .SUM, .DONE);

    // CLK on a fixed grid; clk_run = 0 holds it at its level (the pin's clock gate)
    bit clk_run = 1'b1;
    always begin
        #(T / 2);
        if (clk_run) CLK = ~CLK;
    end

    bit armed = 1'b0;         // set when PD first rises
    int failures = 0, unknown = 0, checks = 0;
    int frames = 0, cut = 0, back_to_back = 0, n_cycles = 0, dumped = 0;

    // ---- reference ----------------------------------------------------------------------
    localparam int IDLE = -1;
    int wake = 0;             // rising edges since PD fell (saturates)
    int k = IDLE;             // frame position: k after edge Ek; IDLE when no frame runs
    int nk;                   // k after this edge
    int pop;                  // popcount of the decisions this edge finds
    int r_p = 0;              // the rotation's pointer p
    logic [1:0] r_code = 2'd0;
    logic r_fin = 1'b0, r_done = 1'b0;
    logic [12:0] r_sum = '0;
    int f_sum = 0;            // sum(w_n*code_n) of the running frame so far
    real frame_u = 0.0;       // the input held during the frame that DONE reports
    wire r_ready = wake >= 16;
    wire r_valid = k >= 3 && k <= 66;
    wire r_rst   = !(k >= 2 && k <= 65);

    bit frame_rot = 1'b0;     // the mode of the frame that DONE reports
    always @(posedge CLK or posedge PD)
        if (PD) begin
            wake <= 0; k <= IDLE; r_code <= 2'd0; r_fin <= 1'b0; r_done <= 1'b0; r_sum <= '0;
            r_rot <= 1'b0; r_p <= 0;
        end else begin
            if (k >= 0 && k < 66) nk = k + 1;
            else if (r_ready && START === 1'b1) nk = 0;
            else nk = IDLE;
            if (k == 66 && nk == 0) back_to_back++;  // a frame starting at the last one's E67
            pop = int'(D0) + int'(D1) + int'(D2);
            if (wake < 1000) wake <= wake + 1;
            k <= nk;
            r_code <= (nk >= 3 && nk <= 66) ? 2'(pop) : 2'd0;
            if (nk >= 3 && nk <= 66) f_sum <= (nk == 3 ? 0 : f_sum) + (67 - nk) * pop;  // w = 64 - (nk - 3)
            if (k == 66) frame_u <= U;
            if (k == 66) frame_rot <= r_rot;
            if (nk == 0) r_rot <= ROT;   // E0 takes the mode
            // the edge that registers a code moves p by it in a frame of mode high; every other
            // edge leaves p at 0
            r_p <= (nk >= 3 && nk <= 66 && r_rot) ? (r_p + pop) % 3 : 0;
            r_fin <= (k == 66);          // this edge (E67) found the frame's last code
            r_done <= r_fin;             // E68
            if (r_fin) r_sum <= 13'(f_sum);
        end

    // ---- checks ---------------------------------------------------------------------------

    function automatic int n_unknown();
        return int'($isunknown(CODE0)) + int'($isunknown(CODE1)) + int'($isunknown(VALID)) +
               int'($isunknown(READY)) + int'($isunknown(RST_INT)) + int'($isunknown(SUM)) +
               int'($isunknown(DONE)) + int'($isunknown(R0)) + int'($isunknown(R1)) +
               int'($isunknown(R2)) + int'($isunknown(seq.rot));
    endfunction

    task automatic check(string where);
        logic [21:0] got, exp;
        logic [2:0] r_r;
        if (!armed) return;
        r_r = 3'b001 << r_p;
        got = {CODE1, CODE0, VALID, READY, RST_INT, R2, R1, R0, DONE, SUM};
        exp = {r_code, r_valid, r_ready, r_rst, r_r, r_done, r_sum};
        checks++;
        unknown += n_unknown();
        if (got !== exp) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s t=%0.3f ns k=%0d wake=%0d: CODE %b VALID %b READY %b RST_INT %b R2..R0 %b DONE %b SUM %0d, expected %b %b %b %b %b %b %0d",
                         where, $realtime, k, wake, {CODE1, CODE0}, VALID, READY, RST_INT, {R2, R1, R0},
                         DONE, SUM, r_code, r_valid, r_ready, r_rst, r_r, r_done, r_sum);
        end
        // the model's own pointer, once it has seen a rise since PD fell
        if (PD === 1'b0 && wake >= 1 && m_r !== {R2, R1, R0}) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s t=%0.3f ns k=%0d: R2..R0 %b, the model's R %b", where, $realtime, k,
                         {R2, R1, R0}, m_r);
        end
    endtask

    always @(posedge CLK) check("before rise");
    always @(negedge CLK) check("before fall");
    always @(PD) #0.5 check(PD ? "after PD rose" : "after PD fell");

    // frame statistics of the reference, at each rising edge
    always @(posedge CLK) if (!PD) begin
        n_cycles++;
        if (r_done) frames++;
    end
    always @(posedge PD) if (k >= 0 || r_fin || r_done) cut++;  // a frame (or its DONE) cut short

    // the codes column_decim takes, the unit selection of each, and the dump at each DONE
    logic [1:0] taken[$];
    logic [2:0] units[$];
    logic [2:0] sel_prev = 3'b000;  // the DAC gate's selection before the previous rise
    bit in_frame = 1'b0;
    int fd;
    // clkgen's gate: unit j takes R0 d_j + R1 d_(j-1) + R2 d_(j-2), indices mod 3 (bit j: unit j)
    function automatic logic [2:0] dac_gate();
        return {R0 & D2 | R1 & D1 | R2 & D0,
                R0 & D1 | R1 & D0 | R2 & D2,
                R0 & D0 | R1 & D2 | R2 & D1};
    endfunction
    always @(posedge CLK or posedge PD)
        if (PD) begin
            taken.delete();
            units.delete();
            in_frame = 1'b0;
        end else begin
            if (DONE === 1'b1) begin
                $fwrite(fd, "frame %0d u=%0.6f rot=%0d sum=%0d codes=", dumped, frame_u, frame_rot, SUM);
                foreach (taken[i]) $fwrite(fd, "%0d", taken[i]);
                $fwrite(fd, " units=");
                foreach (units[i]) $fwrite(fd, "%0d", units[i]);
                $fwrite(fd, "\n");
                dumped++;
            end
            if (VALID === 1'b1) begin
                if (!in_frame) begin
                    taken.delete();
                    units.delete();
                end
                in_frame = 1'b1;
                taken.push_back({CODE1, CODE0});
                units.push_back(sel_prev);   // the selection of the edge that registered CODE
            end else in_frame = 1'b0;
            sel_prev = dac_gate();
        end

    // ---- inputs: U is set 1 ns after each E0 and held for the frame ------------------------
    int useed = 7, n_u = 0;
    localparam int N_LIST = 22;
    function automatic real listed(int i);
        case (i)
            0: return 0.0;       1: return 0.8;        2: return -0.8;      3: return 0.3;
            4: return -0.3;      5: return 0.2999;     6: return 0.3001;    7: return -0.2999;
            8: return -0.3001;   9: return 0.6;       10: return -0.6;     11: return 0.013;
           12: return -0.79;    13: return 0.61;      14: return 0.1;      15: return -0.45;
           16: return 0.798;    17: return -0.798;    18: return 0.7;      19: return -0.7;
           20: return 1.0 / 3;  21: return -0.0001;
            default: return 0.0;
        endcase
    endfunction
    always @(posedge CLK) begin
        #1;
        if (k == 0) begin
            if (n_u < N_LIST || n_u % 2) U = listed(n_u % N_LIST);
            else U = -0.8 + 1.6 * real'($unsigned($random(useed)) % 1000001) / 1.0e6;
            n_u++;
        end
    end

    // ---- stimulus helpers ---------------------------------------------------------------
    int seed = 42;
    int rseed = 5;                             // ROT's toggles in the random section
    function automatic real off(int i);     // ns after a rising edge
        case (((i % 8) + 8) % 8)
            0: return 0.5;   1: return 3.0;   2: return 19.5;  3: return 38.5;
            4: return 40.0;  5: return 52.1;  6: return 70.3;  default: return 77.6;
        endcase
    endfunction
    task automatic after_rise(int n, real o);  // n rising edges, then o ns
        repeat (n) @(posedge CLK);
        #(o);
    endtask
    task automatic start_pulse(real o);        // one cycle: seen at the next rising edge only
        after_rise(1, o); START = 1'b1;
        after_rise(1, o); START = 1'b0;
    endtask
    task automatic pd_rise(real o);
        after_rise(1, o); PD = 1'b1;
    endtask
    task automatic pd_fall(int n, real o);     // n rising edges with PD high, then PD falls
        after_rise(n, o); PD = 1'b0;
    endtask

    initial begin
        fd = $fopen("logic_frames.txt", "w");
        if (fd == 0) $fatal(1, "column_logic_tb: cannot write logic_frames.txt");
        $fdisplay(fd, "# column_logic_tb: one line per DONE of column_decim: the frame's mode, SUM, the codes it took and their unit selections");

        // 1  power-up: every register unknown, then PD high; CLK runs 3 cycles with PD high
        #0.5 PD = 1'b1;
        armed = 1'b1;
        pd_fall(3, off(2));

        // 2  PD falls at each offset, three ways of START
        for (int i = 0; i < 8; i++)
            for (int m = 0; m < 3; m++) begin
                pd_rise(off(i + 5));
                if (m == 0) START = 1'b1;              // before READY, through PD
                pd_fall(2, off(i));
                case (m)
                    0: begin after_rise(16 + 2 * 67, off(i + 1)); START = 1'b0; end  // two frames back to back
                    1: begin after_rise(16, 0.5); START = 1'b1; after_rise(1, off(i)); START = 1'b0; end
                    default: begin after_rise(18, off(i)); start_pulse(off(i + 3)); end
                endcase
                after_rise(72, off(i));
            end

        // 3  PD pulses in the wake-up count
        for (int j = 0; j <= 17; j++)
            for (int w = 0; w < 4; w++) begin
                pd_rise(off(j + w)); pd_fall(2, off(j));
                after_rise(j, off(j + 2 * w));
                PD = 1'b1;
                case (w)
                    0: #1;
                    1: #(T / 2);
                    2: after_rise(1, off(j + 1));
                    default: after_rise(3, off(j + 5));
                endcase
                PD = 1'b0;
                after_rise(18, off(j));
            end

        // 4  one-cycle START pulses seen at each position E1..E69 of a running frame
        for (int q = 1; q <= 69; q++) begin
            start_pulse(off(q));                       // E0 at the edge that sees it
            if (q > 1) after_rise(q - 1, off(q + 3));  // after E(q-1)
            START = 1'b1; after_rise(1, off(q + 5)); START = 1'b0;   // seen at Eq only
            after_rise(140, off(q));
        end

        // 5  START held, falling after E64..E68; rising after E64..E68 and held
        for (int e = 64; e <= 68; e++)
            for (int h = 0; h < 2; h++) begin
                after_rise(1, off(e + h)); START = 1'b1;  // E0 at the next edge
                after_rise(1 + e, off(e + 3 * h)); START = 1'b0;
                after_rise(140, off(h));
                start_pulse(off(e));
                after_rise(e, off(e + 2 * h)); START = 1'b1;
                after_rise(70, off(h)); START = 1'b0;
                after_rise(140, off(h));
            end

        // 6  PD rising at each frame position E0..E69; START held through PD, so the next
        //    frame starts at the first edge that finds READY
        for (int q = 0; q <= 69; q++) begin
            start_pulse(off(q + 1));                   // returns after E0
            if (q > 0) after_rise(q, off(q));          // after Eq
            PD = 1'b1;
            if (q % 3 == 0) START = 1'b1;
            pd_fall(1 + q % 3, off(q + 2));
            START = 1'b1;
            after_rise(17, off(q + 4)); START = 1'b0;
            after_rise(72, off(q));
        end

        // 7  START together with PD
        after_rise(1, off(2)); START = 1'b1; PD = 1'b1;  // both rise at once (idle)
        pd_fall(2, off(3));
        after_rise(40, off(4)); START = 1'b0; PD = 1'b1;  // mid-frame: START falls as PD rises
        after_rise(2, off(5)); PD = 1'b0; START = 1'b1;   // PD falls as START rises
        after_rise(16 + 70, off(6)); START = 1'b0;
        after_rise(80, off(0));
        pd_rise(off(1));
        for (int i = 0; i < 4; i++) start_pulse(off(i));  // START pulses while PD is high
        pd_fall(1, off(6));
        START = 1'b1; after_rise(16, off(0)); START = 1'b0;  // falls at the READY edge: no frame
        after_rise(80, off(3));
        after_rise(1, off(4)); PD = 1'b1; START = 1'b1;   // START rises with PD mid-frame
        after_rise(3, off(7)); START = 1'b0; pd_fall(1, off(2));
        after_rise(30, off(1));

        // 8  CLK stopped high, then low, while PD is high; PD falls with CLK stopped
        for (int level = 1; level >= 0; level--) begin
            START = 1'b1;
            after_rise(20, off(3));
            PD = 1'b1;
            if (level) @(posedge CLK); else @(negedge CLK);
            #0.5 clk_run = 1'b0;                    // CLK holds its level from here
            #(7 * T) PD = 1'b0;
            #(3.3 * T) clk_run = 1'b1;              // restarts on the grid
            after_rise(16 + 70, off(5)); START = 1'b0;
            after_rise(72, off(2));
        end

        // 9a ROT held high: frames back to back while START is held, then a single frame
        after_rise(1, off(3)); ROT = 1'b1;
        after_rise(1, off(5)); START = 1'b1;              // E0 at the next rise
        after_rise(1 + 3 * 67, off(1)); START = 1'b0;     // after the fourth frame's E0
        after_rise(72, off(2));
        start_pulse(off(6));
        after_rise(72, off(4));

        // 9b ROT toggled after each frame position E0..E69 of a running frame; the second pass
        //    starts from the other level, so each position sees a rise and a fall
        for (int pass = 0; pass < 2; pass++) begin
            after_rise(1, off(pass + 2)); ROT = ~ROT;
            for (int q = 0; q <= 69; q++) begin
                start_pulse(off(q + pass));                // returns after E0
                if (q > 0) after_rise(q, off(q + 2));      // after Eq
                ROT = ~ROT;                                // seen first at E(q+1)
                after_rise(q < 69 ? 72 - q : 3, off(q + 1));
            end
        end

        // 9c ROT against START: one cycle before it, with it, one cycle after it (after E0),
        //    and a one-cycle ROT pulse with a one-cycle START pulse; rising and falling
        for (int i = 0; i < 8; i++)
            for (int order = 0; order < 4; order++)
                for (int to = 0; to < 2; to++) begin
                    after_rise(1, off(i + 4)); ROT = ~to[0];
                    after_rise(2, off(i + order));
                    case (order)
                        0: begin ROT = to[0]; after_rise(1, off(i)); START = 1'b1; end
                        1: begin after_rise(1, off(i)); ROT = to[0]; START = 1'b1; end
                        2: begin after_rise(1, off(i)); START = 1'b1; after_rise(1, off(i + 3)); ROT = to[0]; end
                        default: begin
                            after_rise(1, off(i)); ROT = to[0]; START = 1'b1;
                            after_rise(1, off(i + 5)); ROT = ~to[0]; START = 1'b0;  // E0 alone saw both
                        end
                    endcase
                    if (order != 3) begin                    // START held: a second frame at E67
                        after_rise(order == 2 ? 68 : 69, off(i + 1)); START = 1'b0;
                    end
                    after_rise(72, off(i + 2));
                end

        // 9d ROT against PD and the wake-up count, START held through it: ROT changes while PD
        //    is high (j = -1), with its fall (j = 0) or after the jth rise of the count. READY
        //    rises at the 16th, the frame's E0 is the 17th, so j = 17 and 18 leave the first
        //    frame in the old mode and the frame after it in the new
        for (int j = -1; j <= 18; j++)
            for (int to = 0; to < 2; to++) begin
                after_rise(1, off(j + 3)); ROT = ~to[0];
                pd_rise(off(j + to));
                START = 1'b1;
                if (j < 0) begin after_rise(1, off(j + 5)); ROT = to[0]; end
                pd_fall(2, off(j + 1));
                if (j == 0) ROT = to[0];                 // with PD's fall
                if (j > 0) begin after_rise(j, off(j + 3 + to)); ROT = to[0]; end
                after_rise(17 + 67 + 2 - (j < 0 ? 0 : j), off(j)); START = 1'b0;  // two frames
                after_rise(72, off(j + 6));
            end

        // 9e PD rising at each frame position E0..E69 of a frame with ROT high; ROT held,
        //    falling with PD, falling while PD is high and rising with PD's fall, or a 1 ns PD
        //    pulse; START held through PD, so the next frame starts at the first READY edge
        for (int q = 0; q <= 69; q++) begin
            after_rise(1, off(q + 3)); ROT = 1'b1;
            start_pulse(off(q + 1));                   // returns after E0
            if (q > 0) after_rise(q, off(q));          // after Eq
            PD = 1'b1;
            START = 1'b1;
            case (q % 4)
                0: pd_fall(1 + q % 3, off(q + 2));
                1: begin ROT = 1'b0; pd_fall(1 + q % 3, off(q + 2)); end
                2: begin #1; ROT = 1'b0; pd_fall(1 + q % 3, off(q + 2)); ROT = 1'b1; end
                default: begin #1; PD = 1'b0; end
            endcase
            after_rise(17, off(q + 4)); START = 1'b0;
            after_rise(72, off(q));
        end
        //    PD mid-frame with ROT high and the clock stopped low: R0..R2 go to 1-0-0 at PD
        after_rise(1, off(1)); ROT = 1'b1;
        start_pulse(off(2));
        after_rise(30, off(3));
        @(negedge CLK);
        #0.5 clk_run = 1'b0;
        #(2.1 * T) PD = 1'b1;
        #(5 * T) PD = 1'b0;
        #(3.3 * T) clk_run = 1'b1;
        START = 1'b1; after_rise(16 + 70, off(5)); START = 1'b0;
        after_rise(72, off(2));
        ROT = 1'b0;

        // 10 random sequences
        repeat (CYCLES_RANDOM) begin
            after_rise(1, 0.5 + real'($unsigned($random(seed)) % 7700) / 100.0);
            if ($unsigned($random(seed)) % 8 == 0) START = ~START;
            if ($unsigned($random(rseed)) % 50 == 0) ROT = ~ROT;
            if ($unsigned($random(seed)) % 600 == 0) begin
                PD = 1'b1;
                #(1.003 + real'($unsigned($random(seed)) % 30000) / 100.0);  // never on an edge
                PD = 1'b0;
            end
        end
        START = 1'b0;
        after_rise(150, off(1));
        pd_rise(off(4));                            // final reset
        after_rise(2, off(0));

        $fclose(fd);
        $display("column_logic_tb: failures=%0d unknown_outputs=%0d frames=%0d dumped=%0d cut_frames=%0d back_to_back=%0d checks=%0d cycles=%0d",
                 failures, unknown, frames, dumped, cut, back_to_back, checks, n_cycles);
        $finish;
    end
endmodule
