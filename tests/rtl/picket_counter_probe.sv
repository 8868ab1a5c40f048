`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// picket_counter_probe.sv   counter copies with window and run end brought out
// ---------------------------------------------------------------------------

module picket_counter_probe #(
    parameter int WINDOW_LOG2  = 7,
    parameter int SETTLE       = 512,
    parameter int SETTLE_QUICK = 16,
    parameter int TAIL         = 18
) (
    input  logic        clk,
    input  logic        en,
    input  logic [7:0]  trim,
    input  logic        fout_t,
    input  logic        fout_r,
    input  logic        quick,
    output logic [11:0] code,
    output logic        done,
    output logic        window,
    output logic        tail
);

    // The co-simulator sets en before the first time step, with no edge, and
    // the VCOs do not run while en is low. en is passed on 1 ps late so that
    // it falls from z and the reset of every domain fires.
    wire en_late;
    assign #0.001 en_late = en;

    // counters
    // quick selects a copy built with SETTLE_QUICK, for runs whose analog
    // top starts enabled; the copy not selected is held in reset.
    logic [11:0] code_full;
    logic [11:0] code_quick;
    logic        done_full;
    logic        done_quick;

    picket_counter #(.WINDOW_LOG2(WINDOW_LOG2), .SETTLE(SETTLE)) counter (
        .clk    (clk),
        .en     (en_late && !quick),
        .trim   (trim),
        .fout_t (fout_t),
        .fout_r (fout_r),
        .code   (code_full),
        .done   (done_full)
    );

    picket_counter #(.WINDOW_LOG2(WINDOW_LOG2), .SETTLE(SETTLE_QUICK)) counter_quick (
        .clk    (clk),
        .en     (en_late && quick),
        .trim   (trim),
        .fout_t (fout_t),
        .fout_r (fout_r),
        .code   (code_quick),
        .done   (done_quick)
    );

    // bench only, read across the hierarchy
    assign code   = quick ? code_quick : code_full;
    assign done   = quick ? done_quick : done_full;
    assign window = quick ? counter_quick.window : counter.window;

    // end of run, TAIL periods of both rings after done
    // The bench takes mu from these periods, which the window does not hold,
    // and stops on tail, so the span is counted in periods of the slower ring.
    int periods_t = 0;
    int periods_r = 0;

    always @(posedge fout_t) begin
        if (done === 1'b1 && periods_t < TAIL)
            periods_t = periods_t + 1;
    end

    always @(posedge fout_r) begin
        if (done === 1'b1 && periods_r < TAIL)
            periods_r = periods_r + 1;
    end

    assign tail = periods_t >= TAIL && periods_r >= TAIL;

    // progress in the simulator's log, flushed as it happens
    logic opened = 1'b0;

    always @(posedge window) begin
        if (window === 1'b1) begin
            opened = 1'b1;
            $display("progress: window opens at %0.2f us", $realtime / 1000.0);
            $fflush;
        end
    end

    always @(negedge window) begin
        if (opened && window === 1'b0) begin
            $display("progress: window closes at %0.2f us", $realtime / 1000.0);
            $fflush;
        end
    end

    always @(posedge done) begin
        $display("progress: done at %0.2f us, code %0d", $realtime / 1000.0, code);
        $fflush;
    end

    always @(posedge tail) begin
        $display("progress: run ends at %0.2f us", $realtime / 1000.0);
        $fflush;
    end

endmodule
