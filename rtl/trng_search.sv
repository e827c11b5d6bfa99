// trng_search: power-up trim search, override and readback of the metastable latch.
//
// Plan: architecture, "Trim and search", "One cycle" rules (a)-(d) and "Blocks and ports";
// design review DR-7 (override against the gated clock), DR-8 (vote window), DR-10 (all
// logic on CLK rising), DR-11 (idle logic power).
//
// Code. Coarse c (5 bits, offset binary, k = c - 16) and fine F (7 bits, F = 64 is zero trim)
// form one 12-bit SAR register {c, F}. k > 0 turns on |k| units of pull-up on A and pull-down
// on B (UPA = DNB = |k|); k < 0 the mirror image (UPB = DNA = |k|), with |k| capped at 15, so
// c = 0 acts as k = -15. BIT = 1 means side A won: the code is too high for the trial bit.
//
// Search. Twelve steps, coarse MSB to LSB with F = 64, then fine MSB to LSB. The register
// starts at {10000, 1000000}: the coarse MSB trial, and F = 64, which is both the coarse-phase
// value and the fine MSB trial, so the coarse LSB step hands over with no extra cycle. One step
// is W + 1 cycles, W = 2^(WIN+1) - 1:
//   edge n        trial bit set (with the previous step's decision)
//   edge n+1      BIT sampled here was sensed from cycle n-1, the old code: discarded (stale)
//   edge n+1+j    j = 1..W: fresh BIT votes; at j = W the last vote is counted in the same
//                 edge, the trial bit is cleared when the ones are a majority
//                 (ones >= 2^WIN, since W is odd) and the next trial bit is set.
// A code set at rising edge n is evaluated in cycle n (CLK low), sensed just after edge n+1
// and sampled at edge n+2.
//
// Override (DR-7). OVR_EN passes a two-flop synchroniser; the "applied" flop holds the level
// of the synchronised OVR_EN that the logic has acted on. Both, and the reset synchroniser, run
// on the ungated CLK. The search flops run on a gated clock that opens while a search runs,
// right after reset, or while the synchronised OVR_EN differs from "applied". A change seen
// while a search runs waits until the search ends. Outside a search:
//   synchronised OVR_EN = 1 -> the code becomes {OVR_C, OVR_F}; READY = 1, DONE = 0;
//   synchronised OVR_EN = 0 -> a full search starts; READY = DONE = 0 until it ends.
// OVR_C and OVR_F are sampled once, at the edge that applies the override (the third or fourth
// CLK rising edge after OVR_EN rises); set them before raising OVR_EN. To load another override
// code, drop OVR_EN (a full search runs) and raise it again.
//
// Outputs. READY: a valid code is applied (a search has ended, or an override is applied).
// DONE: the applied code is the result of a completed search. {READY, DONE} = 00 starting or
// searching, 11 searched code held, 10 override code held. CODE = {c, F} applied now.
//
// Reset. RST_N clears every flop at once; its rising edge passes a two-flop reset synchroniser
// so all search flops leave reset on the same CLK edge. The OVR_EN synchroniser is cleared by
// RST_N itself so that it already holds OVR_EN when the search flops leave reset: the first
// code edge is the third CLK rising edge after RST_N rises (edge 1: reset synchroniser stage 1
// and OVR_EN stage 1; edge 2: both stage 2; edge 3: search start or override applied).
// A search started at power-up ends (DONE rises) on edge 3 + 12 (W + 1) after RST_N rises.
//
// WIN is a static strap: change it only while RST_N is low or no search runs. (A change during
// a search is not an error: it sets W from the next step on, and a step whose count has already
// passed the new W runs on until its 8-bit count wraps to 0 and climbs to W again.)
//
// Clocking (DR-10). Every flop switches on CLK rising, during precharge. The clock gate is the
// usual latch-based form: its enable is latched while CLK is low, so the gated clock is CLK
// itself, or held low, for a whole cycle.

module trng_search (
    input  logic        CLK,
    input  logic        RST_N,   // asynchronous, active low
    input  logic        BIT,     // 1: side A won
    input  logic [2:0]  WIN,     // vote window W = 2^(WIN+1) - 1
    input  logic        OVR_EN,
    input  logic [4:0]  OVR_C,
    input  logic [6:0]  OVR_F,
    output logic [3:0]  UPA,
    output logic [3:0]  DNA,
    output logic [3:0]  UPB,
    output logic [3:0]  DNB,
    output logic [6:0]  F,
    output logic        DONE,
    output logic        READY,
    output logic [11:0] CODE
);

    localparam logic [11:0] CODE_START = 12'b10000_1000000;  // coarse MSB trial, F = 64
    localparam logic [11:0] CODE_RESET = 12'b10000_1000000;  // k = 0, F = 64: zero trim
    localparam logic [3:0]  STEP_FIRST = 4'd11;               // trial bit of the first step

    // ---------------------------------------------------------------- ungated CLK domain

    // Reset synchroniser: asynchronous assertion, release on a CLK rising edge.
    logic rst_q1, rst_q2;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {rst_q2, rst_q1} <= 2'b00;
        else        {rst_q2, rst_q1} <= {rst_q1, 1'b1};
    wire rst_n_i = rst_q2;

    // OVR_EN synchroniser.
    logic ovr_q1, ovr_q2;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {ovr_q2, ovr_q1} <= 2'b00;
        else        {ovr_q2, ovr_q1} <= {ovr_q1, OVR_EN};

    // Search-domain state (declared here, written below).
    logic        searching;   // a search runs
    logic        ready_q;     // a valid code is applied
    logic        done_q;      // the applied code is a searched code
    logic [11:0] code_q;      // {c, F}
    logic [3:0]  step_q;      // trial bit position in code_q, 11 .. 0
    logic [7:0]  cnt_q;       // edges since the trial bit was set, 0 .. W
    logic [7:0]  ones_q;      // fresh votes for side A so far

    // "applied": the synchronised OVR_EN level the logic has acted on. It follows the
    // synchroniser on every edge outside a search; a change during a search waits.
    logic applied_q;
    always_ff @(posedge CLK or negedge rst_n_i)
        if (!rst_n_i)       applied_q <= 1'b0;
        else if (!searching) applied_q <= ovr_q2;

    // Clock gate: latch transparent while CLK is low, AND with CLK.
    wire gate_en = searching | ~ready_q | (ovr_q2 ^ applied_q);
    logic gate_en_l;
    always_latch
        if (!CLK) gate_en_l = gate_en;
    wire gclk = CLK & gate_en_l;

    // ---------------------------------------------------------------- gated search domain

    wire [7:0]  win_w    = 8'((9'd2 << WIN) - 9'd1);        // W = 2^(WIN+1) - 1
    wire [8:0]  ones_all = {1'b0, ones_q} + {8'd0, BIT};    // votes including this edge's BIT
    wire        majority = |(ones_all >> WIN);              // W odd: majority is ones >= 2^WIN
    wire        stale    = (cnt_q == 8'd0);
    wire        last     = &(cnt_q | ~win_w);               // cnt = W (cnt never passes W)
    wire [11:0] trial    = 12'd1 << step_q;
    wire [11:0] decided  = majority ? (code_q & ~trial) : code_q;

    always_ff @(posedge gclk or negedge rst_n_i)
        if (!rst_n_i) begin
            searching <= 1'b0;
            ready_q   <= 1'b0;
            done_q    <= 1'b0;
            code_q    <= CODE_RESET;
            step_q    <= STEP_FIRST;
            cnt_q     <= 8'd0;
            ones_q    <= 8'd0;
        end else if (searching) begin
            if (!last) begin
                cnt_q  <= cnt_q + 8'd1;
                ones_q <= stale ? 8'd0 : ones_all[7:0];
            end else begin
                cnt_q  <= 8'd0;
                ones_q <= 8'd0;
                if (step_q == 4'd0) begin              // fine LSB decided: search ends
                    code_q    <= decided;
                    searching <= 1'b0;
                    ready_q   <= 1'b1;
                    done_q    <= 1'b1;
                end else begin                         // next trial bit set on this edge
                    code_q <= decided | (trial >> 1);
                    step_q <= step_q - 4'd1;
                end
            end
        end else if (ovr_q2 != applied_q || !ready_q) begin
            if (ovr_q2) begin                          // apply the override code
                code_q  <= {OVR_C, OVR_F};
                ready_q <= 1'b1;
                done_q  <= 1'b0;
            end else begin                             // start a full search
                code_q    <= CODE_START;
                step_q    <= STEP_FIRST;
                cnt_q     <= 8'd0;
                ones_q    <= 8'd0;
                searching <= 1'b1;
                ready_q   <= 1'b0;
                done_q    <= 1'b0;
            end
        end

    // ---------------------------------------------------------------- outputs

    wire [4:0] c   = code_q[11:7];
    wire [3:0] pos = c[3:0];                                  // k > 0: |k| = c - 16
    wire [3:0] neg = (c[3:0] == 4'd0) ? 4'd15 : 4'(-c[3:0]);  // k < 0: |k| = 16 - c, cap 15

    assign UPA   = c[4] ? pos   : 4'd0;
    assign DNB   = c[4] ? pos   : 4'd0;
    assign UPB   = c[4] ? 4'd0  : neg;
    assign DNA   = c[4] ? 4'd0  : neg;
    assign F     = code_q[6:0];
    assign CODE  = code_q;
    assign READY = ready_q;
    assign DONE  = done_q;

endmodule
