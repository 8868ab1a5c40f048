`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// picket_counter.sv   ratiometric period counter with timeout
// ---------------------------------------------------------------------------

module picket_counter #(
    parameter int WINDOW_LOG2 = 12,
    parameter int SETTLE      = 512
) (
    input  logic        clk,
    input  logic        en,
    input  logic [7:0]  trim,
    input  logic        fout_t,
    input  logic        fout_r,
    output logic [11:0] code,
    output logic        done
);

    localparam int TIMER_WIDTH = 16;
    localparam int COUNT_WIDTH = 13;
    localparam int SUM_WIDTH   = COUNT_WIDTH + 2;
    localparam int CODE_MAX    = 4094;
    localparam int CODE_FAULT  = 4095;

    // -----------------------------------------------------------------------
    // Reset synchronisers
    // -----------------------------------------------------------------------
    // en clears every flop asynchronously; each domain releases on its own
    // clock, so a stalled oscillator keeps its domain in reset.

    logic [1:0] reset_clk;
    logic [1:0] reset_ref;
    logic [1:0] reset_temp;
    logic       rst_clk_n;
    logic       rst_ref_n;
    logic       rst_temp_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) reset_clk <= 2'b00;
        else     reset_clk <= {reset_clk[0], 1'b1};
    end

    always_ff @(posedge fout_r or negedge en) begin
        if (!en) reset_ref <= 2'b00;
        else     reset_ref <= {reset_ref[0], 1'b1};
    end

    always_ff @(posedge fout_t or negedge en) begin
        if (!en) reset_temp <= 2'b00;
        else     reset_temp <= {reset_temp[0], 1'b1};
    end

    assign rst_clk_n  = reset_clk[1];
    assign rst_ref_n  = reset_ref[1];
    assign rst_temp_n = reset_temp[1];

    // -----------------------------------------------------------------------
    // Clock domain: settle timer and window request
    // -----------------------------------------------------------------------

    logic [TIMER_WIDTH-1:0] timer;
    logic                   timer_full;
    logic                   request;

    assign timer_full = &timer;

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            timer   <= '0;
            request <= 1'b0;
        end else begin
            if (!done && !timer_full)
                timer <= timer + 1'b1;
            if (timer == TIMER_WIDTH'(SETTLE - 1))
                request <= 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Reference domain: window of 2^WINDOW_LOG2 reference periods
    // -----------------------------------------------------------------------

    logic [1:0]             request_sync;
    logic [WINDOW_LOG2-1:0] periods;
    logic                   window;
    logic                   closed;

    always_ff @(posedge fout_r or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            request_sync <= 2'b00;
            periods      <= '0;
            window       <= 1'b0;
            closed       <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};

            if (window) begin
                if (&periods) begin
                    window <= 1'b0;
                    closed <= 1'b1;
                end else begin
                    periods <= periods + 1'b1;
                end
            end else if (request_sync[1] && !closed) begin
                window <= 1'b1;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Temperature domain: gated cycle count
    // -----------------------------------------------------------------------

    logic [1:0]             gate_sync;
    logic                   gate;
    logic [COUNT_WIDTH-1:0] count;

    assign gate = gate_sync[1];

    always_ff @(posedge fout_t or negedge rst_temp_n) begin
        if (!rst_temp_n) begin
            gate_sync <= 2'b00;
            count     <= '0;
        end else begin
            gate_sync <= {gate_sync[0], window};
            if (gate && !(&count))
                count <= count + 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Clock domain: capture, trim and timeout
    // -----------------------------------------------------------------------

    logic [1:0]             closed_sync;
    logic [1:0]             gate_seen_sync;
    logic                   gate_seen_high;
    logic                   capture;
    logic                   timeout;
    logic signed [SUM_WIDTH-1:0] trimmed;

    assign capture = closed_sync[1] && gate_seen_high && !gate_seen_sync[1];
    assign timeout = timer_full;
    // The reference ring runs on half of I_R, so the window holds about
    // 2 N mu temperature cycles and the code takes half the count.
    assign trimmed = $signed({3'b000, count[COUNT_WIDTH-1:1]}) + SUM_WIDTH'($signed(trim));

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            closed_sync    <= 2'b00;
            gate_seen_sync <= 2'b00;
            gate_seen_high <= 1'b0;
            done           <= 1'b0;
        end else begin
            closed_sync    <= {closed_sync[0], closed};
            gate_seen_sync <= {gate_seen_sync[0], gate};
            if (gate_seen_sync[1])
                gate_seen_high <= 1'b1;
            if (capture || timeout)
                done <= 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            code <= '0;
        end else if (!done) begin
            if (capture) begin
                if (trimmed < 0)
                    code <= '0;
                else if (trimmed > SUM_WIDTH'(CODE_MAX))
                    code <= 12'(CODE_MAX);
                else
                    code <= trimmed[11:0];
            end else if (timeout) begin
                code <= 12'(CODE_FAULT);
            end
        end
    end

endmodule
