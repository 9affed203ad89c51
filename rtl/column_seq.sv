`timescale 1ns / 1ps
// Column conversion sequencer

module column_seq (
    input  logic       CLK,      // gated clock from the pin's sg13g2_lgcp_1
    input  logic       PD,       // asynchronous reset of every register
    input  logic       START,    // seen at rise E0 with READY high and no frame: opens a frame
    input  logic       ROT,      // first DAC's element rotation: taken at the E0 that opens a frame
    input  logic       D0,
    input  logic       D1,
    input  logic       D2,
    output logic       CODE0,    // D0 + D1 + D2, registered at E3..E66, 0 otherwise
    output logic       CODE1,
    output logic       VALID,    // high from E3 to E67
    output logic       READY,    // set at the 16th rise after PD falls, held until PD rises
    output logic       RST_INT,  // low from E2 to E66
    output logic       R0,       // one-hot pointer p of the first DAC's rotation (R0: p = 0),
    output logic       R1,       // to clkgen through three level shifters: unit j takes
    output logic       R2        // d_((j - p) mod 3)
);
    // One 7-bit counter serves both counts. From PD it counts the wake-up rises (cnt = k after
    // the kth). START loads 62, so that after rise Ek cnt = 62 + k: bit 6 is high exactly after
    // E2..E65 and RST_INT is its complement, with no decoder. The wrap at E66 (127 -> 0) ends
    // the frame. Idle leaves cnt at 16 after the wake-up or 0 after a frame, so no separate
    // busy register is needed.
    localparam logic [6:0] LOAD = 7'd62;  // 62 + 2 = 64: bit 6 rises at E2, wraps at E66

    logic [6:0] cnt;
    logic       busy;      // a frame runs (after E0 up to E66): cnt in 62..127
    logic       start;
    logic       rot;       // the frame's mode: ROT as E0 found it, held through the frame
    logic       adv;       // this rise registers a code of a rotating frame
    logic       k1, k2;    // popcount(D) mod 3 is 1, is 2

    // E66..E67 is already idle, so a START seen at E67 opens the next frame at once: 67 cycles
    // a frame back to back
    assign busy    = cnt[6] | (&cnt[5:1]);
    assign start   = READY & START & ~busy;

    // every output a register output, RST_INT through one inverter: glitch-free
    assign RST_INT = ~cnt[6];

    // The pointer advances on the code's own edge and condition (cnt[6]: E3..E66), so the DAC
    // of cycle n steers by the p that codes 0..n-1 left, as the model does. k mod 3 from the
    // decisions as CODE takes them: popcount 0 and 3 leave p where it is.
    assign adv = cnt[6] & rot;
    assign k1  = (D0 ^ D1 ^ D2) & ~((D0 & D1) | (D0 & D2) | (D1 & D2));   // popcount 1
    assign k2  = ~(D0 ^ D1 ^ D2) & ((D0 & D1) | (D0 & D2) | (D1 & D2));   // popcount 2

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            cnt   <= '0;
            READY <= 1'b0;
            VALID <= 1'b0;
            CODE0 <= 1'b0;
            CODE1 <= 1'b0;
            rot   <= 1'b0;
            R0    <= 1'b1;   // p = 0 while PD is high: a static 1-0-0 into the level shifters
            R1    <= 1'b0;
            R2    <= 1'b0;
        end else begin
            if (start)
                cnt <= LOAD;
            else if (busy | ~READY)
                cnt <= cnt + 7'd1;
            READY <= READY | (cnt[3:0] == 4'hF);   // before READY, cnt <= 15
            VALID <= cnt[6];                       // RST_INT low at the previous edge
            CODE0 <= cnt[6] & (D0 ^ D1 ^ D2);      // popcount of the three decisions
            CODE1 <= cnt[6] & ((D0 & D1) | (D0 & D2) | (D1 & D2));
            // registered only at the START that opens a frame: a change mid-frame waits for
            // the next frame (architecture section 9)
            if (start)
                rot <= ROT;
            // p <- (p + k) mod 3 while a rotating frame registers codes; 1-0-0 otherwise: the
            // frame's reset (RST_INT high, E0..E2), idle, and ROT low. So each frame starts at
            // p = 0 and repeats exactly, and ROT low is today's gate.
            if (adv) begin
                R0 <= (R0 & ~k1 & ~k2) | (R2 & k1) | (R1 & k2);
                R1 <= (R1 & ~k1 & ~k2) | (R0 & k1) | (R2 & k2);
                R2 <= (R2 & ~k1 & ~k2) | (R1 & k1) | (R0 & k2);
            end else begin
                R0 <= 1'b1;
                R1 <= 1'b0;
                R2 <= 1'b0;
            end
        end
    end
endmodule
