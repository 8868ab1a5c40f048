`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// picket_counter_probe.sv   counter with its window brought out
// ---------------------------------------------------------------------------

module picket_counter_probe #(
    parameter int WINDOW_LOG2 = 7,
    parameter int SETTLE      = 512
) (
    input  logic        clk,
    input  logic        en,
    input  logic [7:0]  trim,
    input  logic        fout_t,
    input  logic        fout_r,
    output logic [11:0] code,
    output logic        done,
    output logic        window
);

    // The co-simulator sets en before the first time step, with no edge, and
    // the VCOs do not run while en is low. en is passed on 1 ps late so that
    // it falls from z and the reset of every domain fires.
    wire en_late;
    assign #0.001 en_late = en;

    picket_counter #(.WINDOW_LOG2(WINDOW_LOG2), .SETTLE(SETTLE)) counter (
        .clk    (clk),
        .en     (en_late),
        .trim   (trim),
        .fout_t (fout_t),
        .fout_r (fout_r),
        .code   (code),
        .done   (done)
    );

    // bench only, read across the hierarchy
    assign window = counter.window;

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

endmodule
