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

endmodule
