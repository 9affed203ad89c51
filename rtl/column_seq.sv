`timescale 1ns / 1ps
// column_seq: conversion sequencer of abode-column (1.2 V, synthesised onto sg13g2_stdcell).
//
// CLK is the gated clock from the pin's sg13g2_lgcp_1; edges below are its rising edges.
// PD high resets every register asynchronously: CODE = 0, VALID = 0, READY = 0, RST_INT = 1.
// Wake-up: READY rises on the 16th rising CLK edge after PD falls and holds until PD rises.
// Frame: START = 1 at edge E0 (READY high, idle) starts it. RST_INT falls at E2, rises at E66.
// CODE = D0 + D1 + D2 is registered at E3..E66 with VALID = 1; VALID falls at E67 and CODE
// goes to 0 with it. E66..E67 is already idle, so a START seen at E67 starts the next frame at
// once: 67 cycles a frame back to back.
//
// One 7-bit counter serves both counts. From PD it counts the wake-up edges (cnt = k after the
// kth edge; READY is set at the edge that finds cnt = 15). START loads 62, so that after edge Ek
// cnt = 62 + k: bit 6 is high exactly after E2..E65 and RST_INT is its complement, with no
// decoder. The wrap at E66 (cnt = 127 -> 0) ends the count. A frame runs while cnt is in
// 62..127; idle leaves it at 16 (after the wake-up) or 0 (after a frame), so no separate busy
// register is needed. VALID and the CODE gate are RST_INT delayed by one edge, so they cover
// E3..E66. Every output is a register output, RST_INT through one inverter (glitch-free).
module column_seq (
    input  logic       CLK,
    input  logic       PD,
    input  logic       START,
    input  logic       D0,
    input  logic       D1,
    input  logic       D2,
    output logic       CODE0,
    output logic       CODE1,
    output logic       VALID,
    output logic       READY,
    output logic       RST_INT
);
    localparam logic [6:0] LOAD = 7'd62;  // 62 + 2 = 64: bit 6 rises at E2, wraps at E66

    logic [6:0] cnt;
    logic       busy;      // a frame runs (after E0 up to E66): cnt in 62..127
    logic       start;

    assign busy    = cnt[6] | (&cnt[5:1]);
    assign start   = READY & START & ~busy;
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
