`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_reset.sv   unknown counter outputs from power-up to done
// ---------------------------------------------------------------------------

module tb_reset;

    localparam real CLK_HALF_NS   = 50.0;
    localparam int  WINDOW_LOG2   = 12;
    localparam int  SETTLE        = 512;
    localparam int  POWER_UP      = 3;
    localparam int  LOW_CYCLES    = 2;
    localparam int  IDLE_CYCLES   = 8;
    localparam int  HOLD_CYCLES   = 16;
    localparam int  CYCLE_LIMIT   = 70000;

    // -----------------------------------------------------------------------
    // Model, counter and clock
    // -----------------------------------------------------------------------

    model_table rows ();

    logic        clk  = 1'b0;
    logic        en;
    logic [7:0]  trim = 8'd0;
    real         f0_t = 0.0;
    real         k_t  = 0.0;
    real         i_t  = 0.0;
    real         f0_r = 0.0;
    real         k_r  = 0.0;
    real         i_r  = 0.0;
    logic        fout_t;
    logic        fout_r;
    logic [11:0] code;
    logic        done;

    picket_vco vco (
        .en     (en),
        .f0_t   (f0_t),
        .k_t    (k_t),
        .i_t    (i_t),
        .f0_r   (f0_r),
        .k_r    (k_r),
        .i_r    (i_r),
        .fout_t (fout_t),
        .fout_r (fout_r)
    );

    picket_counter #(
        .WINDOW_LOG2 (WINDOW_LOG2),
        .SETTLE      (SETTLE)
    ) counter (
        .clk    (clk),
        .en     (en),
        .trim   (trim),
        .fout_t (fout_t),
        .fout_r (fout_r),
        .code   (code),
        .done   (done)
    );

    always #(CLK_HALF_NS) clk = ~clk;

    // -----------------------------------------------------------------------
    // Output watch
    // -----------------------------------------------------------------------
    // The outputs are sampled in the middle of every clock cycle and at every
    // change, so an unknown value that lasts less than a cycle is counted too.

    bit watching        = 1'b0;
    int samples         = 0;
    int unknown_outputs = 0;

    // Each output is tested on its own, because Icarus 13 returns 1 from
    // $isunknown of any concatenation, known or not.
    task automatic sample();
        samples++;
        if ($isunknown(code) || $isunknown(done))
            unknown_outputs++;
    endtask

    always @(negedge clk)
        if (watching)
            sample();

    always @(code, done)
        if (watching)
            sample();

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        int row;
        int cycles;
        bit finished;

        rows.load();
        row  = rows.find(27.0);
        f0_t = rows.f0_t[row];
        k_t  = rows.k_t[row];
        i_t  = rows.i_t[row];
        f0_r = rows.f0_r[row];
        k_r  = rows.k_r[row];
        i_r  = rows.i_r[row];

        // en undefined at power-up with the clock running, then low
        repeat (POWER_UP) @(posedge clk);
        #17 en = 1'b0;
        repeat (LOW_CYCLES) @(posedge clk);
        #1;
        watching = 1'b1;
        sample();

        // one conversion, its held result and the fall of en
        repeat (IDLE_CYCLES) @(posedge clk);
        #13 en = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        finished = done === 1'b1;
        repeat (HOLD_CYCLES) @(posedge clk);
        #29 en = 1'b0;
        repeat (LOW_CYCLES) @(posedge clk);
        #1;
        sample();
        watching = 1'b0;

        // A conversion that never finished with every output known proves
        // nothing, so the run stops without a figure.
        if (!finished && unknown_outputs == 0)
            $fatal(1, "tb_reset: no done within %0d cycles", CYCLE_LIMIT);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
