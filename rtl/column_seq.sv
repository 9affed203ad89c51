`timescale 1ns / 1ps
// Column conversion sequencer

module column_seq (
    input  logic       CLK,      // gated clock from the pin's sg13g2_lgcp_1
    input  logic       PD,       // asynchronous reset of every register
    input  logic       START,    // seen at rise E0 with READY high and no frame: opens a frame
    input  logic       D0,
    input  logic       D1,
    input  logic       D2,
    output logic       CODE0,    // D0 + D1 + D2, registered at E3..E66, 0 otherwise
    output logic       CODE1,
    output logic       VALID,    // high from E3 to E67
    output logic       READY,    // set at the 16th rise after PD falls, held until PD rises
    output logic       RST_INT   // low from E2 to E66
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

    // E66..E67 is already idle, so a START seen at E67 opens the next frame at once: 67 cycles
    // a frame back to back
    assign busy    = cnt[6] | (&cnt[5:1]);
    assign start   = READY & START & ~busy;

    // every output a register output, RST_INT through one inverter: glitch-free
    assign RST_INT = ~cnt[6];

    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            cnt   <= '0;
            READY <= 1'b0;
            VALID <= 1'b0;
            CODE0 <= 1'b0;
            CODE1 <= 1'b0;
        end else begin
            if (start)
                cnt <= LOAD;
            else if (busy | ~READY)
                cnt <= cnt + 7'd1;
            READY <= READY | (cnt[3:0] == 4'hF);   // before READY, cnt <= 15
            VALID <= cnt[6];                       // RST_INT low at the previous edge
            CODE0 <= cnt[6] & (D0 ^ D1 ^ D2);      // popcount of the three decisions
            CODE1 <= cnt[6] & ((D0 & D1) | (D0 & D2) | (D1 & D2));
        end
    end
endmodule
