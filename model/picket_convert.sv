`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// picket_convert.sv   one conversion of the counter on the VCO model
// ---------------------------------------------------------------------------

module picket_convert;

    localparam int WINDOW_LOG2 = 12;
    localparam int CYCLE_LIMIT = 70000;

    real  f0_t;
    real  k_t;
    real  i_t;
    real  f0_r;
    real  k_r;
    real  i_r;
    int   trim_value;

    logic        clk = 1'b0;
    logic        en;
    logic        fout_t;
    logic        fout_r;
    logic [11:0] code;
    logic        done;

    always #50 clk = ~clk;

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

    picket_counter #(.WINDOW_LOG2(WINDOW_LOG2)) counter (
        .clk    (clk),
        .en     (en),
        .trim   (trim_value[7:0]),
        .fout_t (fout_t),
        .fout_r (fout_r),
        .code   (code),
        .done   (done)
    );

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "plusarg +%s is missing", name);
        return value;
    endfunction

    initial begin
        int cycles;

        f0_t = required("f0_t");
        k_t  = required("k_t");
        i_t  = required("i_t");
        f0_r = required("f0_r");
        k_r  = required("k_r");
        i_r  = required("i_r");
        if (!$value$plusargs("trim=%d", trim_value))
            trim_value = 0;

        // en falls from unknown 1 ns after power-up, so that every process
        // has started and sees the fall, which resets every domain. It stays
        // low for two clock cycles before the conversion.
        #1 en = 1'b0;
        repeat (2) @(posedge clk);
        #3 en = 1'b1;
        cycles = 0;
        while (!done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (!done)
            $fatal(1, "no done after %0d clock cycles", cycles);

        $display("code = %0d", code);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
