// Trim search and override
//
// WIN is a static strap. Change it only while RST_N is low or READY is high.
// OVR_C and OVR_F are sampled on the edge that applies the override, so set them before OVR_EN
// rises. To load another override code, drop OVR_EN (a full search runs) and raise it again.
// A BIT sampled on the edge after a code change was evaluated on the old code, and the fine
// bias settles over several cycles after that. Every discard count therefore includes that
// stale bit, and every count must be at least 1.
// The cosim benches hold the same waits as .params (benches/search_cosim.inc). Change both.

module trng_search #(
    parameter int unsigned     PWR_WAIT       = 0,
    parameter int unsigned     S_OVR          = 1,
    parameter int unsigned     COARSE_DISCARD = 1,
    // fine trial bit k = 0..5, FINE_DISCARD[k]
    parameter logic [5:0][7:0] FINE_DISCARD   = {8'd1, 8'd1, 8'd1, 8'd1, 8'd1, 8'd1}
) (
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
    localparam logic [11:0] CODE_RESET = 12'b10000_1000000;  // k = 0, F = 64
    localparam logic [3:0]  STEP_FIRST = 4'd11;

    // widest wait
    function automatic int unsigned hold_limit();
        int unsigned limit = PWR_WAIT;
        if (S_OVR > limit)          limit = S_OVR;
        if (COARSE_DISCARD > limit) limit = COARSE_DISCARD;
        for (int k = 0; k < 6; k++)
            if (32'(FINE_DISCARD[k]) > limit) limit = 32'(FINE_DISCARD[k]);
        return limit;
    endfunction

    localparam int HOLD_BITS = $clog2(hold_limit() + 1);

    // discards by trial bit; bits 6 to 11 hold F or change the coarse code only
    localparam logic [7:0]      COARSE_8 = 8'(COARSE_DISCARD);
    localparam logic [7:0][7:0] DISCARD  = {COARSE_8, COARSE_8, FINE_DISCARD};

    function automatic bit discards_valid();
        bit valid = (COARSE_DISCARD >= 1) && (S_OVR >= 1);
        for (int k = 0; k < 6; k++)
            if (FINE_DISCARD[k] == 8'd0) valid = 1'b0;
        return valid;
    endfunction

    if (!discards_valid()) begin : gen_check_discards
        $error("trng_search: every discard count must be at least 1");
    end

    // ---------------------------------------------------------------- ungated CLK domain

    // reset synchroniser
    logic rst_q1, rst_q2;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {rst_q2, rst_q1} <= 2'b00;
        else        {rst_q2, rst_q1} <= {rst_q1, 1'b1};
    wire rst_n_i = rst_q2;

    // OVR_EN synchroniser
    // Cleared by RST_N itself, so it already holds OVR_EN when the search flops leave reset.
    logic ovr_q1, ovr_q2;
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {ovr_q2, ovr_q1} <= 2'b00;
        else        {ovr_q2, ovr_q1} <= {ovr_q1, OVR_EN};

    logic                 searching;
    logic                 settling;   // code applied, READY held low
    logic                 ready_q;
    logic                 done_q;
    logic                 applied_q;  // OVR_EN level last acted on
    logic [11:0]          code_q;     // {c, F}
    logic [3:0]           step_q;     // trial bit, 11 .. 0
    logic [HOLD_BITS-1:0] hold_q;     // cycles still to wait or discard
    logic [7:0]           cnt_q;      // votes counted
    logic [7:0]           ones_q;     // votes for side A

    wire pending = ovr_q2 ^ applied_q;

    // clock gate
    // The enable is latched while CLK is low, so the gated clock is CLK or low for a whole cycle.
    wire gate_en = ~ready_q | pending;
    logic gate_en_l;
    always_latch
        if (!CLK) gate_en_l = gate_en;
    wire gclk = CLK & gate_en_l;

    // ---------------------------------------------------------------- gated search domain

    wire [7:0]  win_w    = 8'((9'd2 << WIN) - 9'd1);
    wire [7:0]  votes    = cnt_q + 8'd1;
    wire [8:0]  ones_all = {1'b0, ones_q} + {8'd0, BIT};
    wire        majority = |(ones_all >> WIN);              // W odd, so ones >= 2^WIN
    wire        last     = (votes >= win_w);
    wire [11:0] trial    = 12'd1 << step_q;
    wire [11:0] decided  = majority ? (code_q & ~trial) : code_q;
    wire [3:0]  step_next = step_q - 4'd1;
    wire [HOLD_BITS-1:0] discard_next =
        HOLD_BITS'(step_next[3] ? COARSE_8 : DISCARD[step_next[2:0]]);
    wire        boot     = ~ready_q & ~settling;

    always_ff @(posedge gclk or negedge rst_n_i)
        if (!rst_n_i) begin
            searching <= 1'b0;
            settling  <= 1'b0;
            ready_q   <= 1'b0;
            done_q    <= 1'b0;
            applied_q <= 1'b0;
            code_q    <= CODE_RESET;
            step_q    <= STEP_FIRST;
            hold_q    <= HOLD_BITS'(PWR_WAIT);
            cnt_q     <= 8'd0;
            ones_q    <= 8'd0;
        end else if (hold_q != '0) begin
            // wait or discard
            hold_q <= hold_q - 1'b1;
        end else if (searching) begin
            if (!last) begin
                cnt_q  <= votes;
                ones_q <= ones_all[7:0];
            end else begin
                cnt_q  <= 8'd0;
                ones_q <= 8'd0;
                if (step_q == 4'd0) begin
                    // last decision; READY waits for the fine LSB to settle
                    code_q    <= decided;
                    searching <= 1'b0;
                    settling  <= 1'b1;
                    hold_q    <= HOLD_BITS'(FINE_DISCARD[0] - 8'd1);
                end else begin
                    // next trial bit
                    code_q <= decided | (trial >> 1);
                    step_q <= step_next;
                    hold_q <= discard_next;
                end
            end
        end else if (pending || boot) begin
            applied_q <= ovr_q2;
            ready_q   <= 1'b0;
            done_q    <= 1'b0;
            if (ovr_q2) begin
                // apply the override code
                code_q   <= {OVR_C, OVR_F};
                settling <= 1'b1;
                hold_q   <= HOLD_BITS'(S_OVR - 1);
            end else begin
                // start a full search
                // Away from power-up the start code follows an override code, which may be a
                // full fine step away, so the first trial waits S_OVR instead of COARSE_DISCARD.
                code_q    <= CODE_START;
                step_q    <= STEP_FIRST;
                cnt_q     <= 8'd0;
                ones_q    <= 8'd0;
                searching <= 1'b1;
                settling  <= 1'b0;
                hold_q    <= boot ? HOLD_BITS'(COARSE_DISCARD) : HOLD_BITS'(S_OVR);
            end
        end else if (settling) begin
            // code in force
            settling <= 1'b0;
            ready_q  <= 1'b1;
            done_q   <= ~applied_q;
        end

    // ---------------------------------------------------------------- outputs

    wire [4:0] c   = code_q[11:7];
    wire [3:0] pos = c[3:0];                                  // k > 0
    wire [3:0] neg = (c[3:0] == 4'd0) ? 4'd15 : 4'(-c[3:0]);  // k < 0, |k| capped at 15

    assign UPA   = c[4] ? pos   : 4'd0;
    assign DNB   = c[4] ? pos   : 4'd0;
    assign UPB   = c[4] ? 4'd0  : neg;
    assign DNA   = c[4] ? 4'd0  : neg;
    assign F     = code_q[6:0];
    assign CODE  = code_q;

    // {READY, DONE} is 00 while waiting or searching, 11 with a searched code, 10 with an override
    assign READY = ready_q;
    assign DONE  = done_q;

endmodule
