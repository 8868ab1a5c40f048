`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_picket_counter.sv   self-checking testbench of the period counter
// ---------------------------------------------------------------------------

module tb_picket_counter;

    localparam real CLK_HALF_NS   = 50.0;
    localparam int  SETTLE        = 512;
    localparam int  TIMEOUT       = 65536;
    localparam int  CYCLE_LIMIT   = 70000;
    localparam int  CODE_MAX      = 4094;
    localparam int  CODE_FAULT    = 4095;

    logic        clk    = 1'b0;
    logic        en;
    logic [7:0]  trim   = 8'd0;
    logic        fout_t = 1'b1;
    logic        fout_r = 1'b1;

    logic [11:0] code_short;
    logic        done_short;
    logic [11:0] code_long;
    logic        done_long;

    int passed = 0;
    int failed = 0;

    // -----------------------------------------------------------------------
    // Devices under test
    // -----------------------------------------------------------------------

    picket_counter #(.WINDOW_LOG2(7)) dut_short (
        .clk    (clk),
        .en     (en),
        .trim   (trim),
        .fout_t (fout_t),
        .fout_r (fout_r),
        .code   (code_short),
        .done   (done_short)
    );

    picket_counter #(.WINDOW_LOG2(12)) dut_long (
        .clk    (clk),
        .en     (en),
        .trim   (trim),
        .fout_t (fout_t),
        .fout_r (fout_r),
        .code   (code_long),
        .done   (done_long)
    );

    // -----------------------------------------------------------------------
    // Stimulus generators
    // -----------------------------------------------------------------------
    // Like the VCOs, both oscillators stand still while en is low. A stopped
    // oscillator is forced to its level and polls every 10 ns for a restart.

    real  temp_half_ns = 250.0;
    real  ref_half_ns  = 125.0;
    logic temp_running = 1'b1;
    logic ref_running  = 1'b1;
    logic temp_level   = 1'b0;
    logic ref_level    = 1'b0;

    always #(CLK_HALF_NS) clk = ~clk;

    always begin
        if (!ref_running) begin
            fout_r = ref_level;
            #10;
        end else if (en !== 1'b1) begin
            #10;
        end else begin
            #(ref_half_ns) fout_r = ~fout_r;
        end
    end

    initial begin
        #37;
        forever begin
            if (!temp_running) begin
                fout_t = temp_level;
                #10;
            end else if (en !== 1'b1) begin
                #10;
            end else begin
                #(temp_half_ns) fout_t = ~fout_t;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic set_frequencies(input real temp_mhz, input real ref_mhz);
        temp_half_ns = 500.0 / temp_mhz;
        ref_half_ns  = 500.0 / ref_mhz;
        temp_running = 1'b1;
        ref_running  = 1'b1;
    endtask

    task automatic start_conversion(input int trim_value);
        en = 1'b0;
        trim = trim_value[7:0];
        repeat (5) @(posedge clk);
        #3 en = 1'b1;
    endtask

    function automatic int clamp_code(input real value);
        if (value < 0.0)
            return 0;
        if (value > CODE_MAX)
            return CODE_MAX;
        return int'($floor(value));
    endfunction

    // The count may differ from N * f_T / f_R by one edge at either end, and
    // the code is half the count.
    task automatic check_code(input string name, input logic [11:0] code,
                              input int window_log2, input int trim_value);
        real exact;
        int  low;
        int  high;
        exact = (2.0 ** window_log2) * ref_half_ns / (2.0 * temp_half_ns) + trim_value;
        low   = clamp_code($ceil(exact - 1.0));
        high  = clamp_code(exact + 1.0);
        check(code >= low && code <= high,
              $sformatf("%s W=%0d: code %0d outside %0d..%0d (exact %.2f)",
                        name, window_log2, code, low, high, exact));
    endtask

    // Runs both counters to done and checks code and conversion time.
    task automatic convert(input string name, input real temp_mhz,
                           input real ref_mhz, input int trim_value);
        int  cycles;
        int  done_short_at;
        int  done_long_at;
        real latency_cycles;

        set_frequencies(temp_mhz, ref_mhz);
        start_conversion(trim_value);

        cycles        = 0;
        done_short_at = -1;
        done_long_at  = -1;
        while (!(done_short && done_long) && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            if (done_short && done_short_at < 0) done_short_at = cycles;
            if (done_long  && done_long_at  < 0) done_long_at  = cycles;
            if (cycles == SETTLE)
                check(!done_short && !done_long, {name, ": done before settle"});
        end
        #1;

        check(done_short && done_long, {name, ": done"});
        check_code(name, code_short, 7,  trim_value);
        check_code(name, code_long,  12, trim_value);

        latency_cycles = 40.0 + 6.0 * (temp_half_ns + ref_half_ns) / (2.0 * CLK_HALF_NS);
        check(done_short_at >= SETTLE + 2.0 * 128.0 * ref_half_ns / (2.0 * CLK_HALF_NS)
              && done_short_at <= SETTLE + 2.0 * 128.0 * ref_half_ns / (2.0 * CLK_HALF_NS)
                                  + latency_cycles,
              $sformatf("%s W=7: done after %0d cycles", name, done_short_at));
        check(done_long_at >= SETTLE + 2.0 * 4096.0 * ref_half_ns / (2.0 * CLK_HALF_NS)
              && done_long_at <= SETTLE + 2.0 * 4096.0 * ref_half_ns / (2.0 * CLK_HALF_NS)
                                 + latency_cycles,
              $sformatf("%s W=12: done after %0d cycles", name, done_long_at));
    endtask

    // Holds one oscillator and expects the fault code at the timeout.
    task automatic convert_stuck(input string name, input bit stop_temp, input bit level);
        int cycles;

        set_frequencies(4.0, 4.0);
        if (stop_temp) begin
            temp_level   = level;
            temp_running = 1'b0;
        end else begin
            ref_level    = level;
            ref_running  = 1'b0;
        end
        start_conversion(0);

        cycles = 0;
        while (!(done_short && done_long) && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            if (cycles == TIMEOUT - 100)
                check(!done_short && !done_long, {name, ": done before timeout"});
        end
        #1;

        check(done_short && done_long, {name, ": done at timeout"});
        check(cycles >= TIMEOUT && cycles <= TIMEOUT + 10,
              $sformatf("%s: timeout after %0d cycles", name, cycles));
        check(code_short == CODE_FAULT && code_long == CODE_FAULT,
              $sformatf("%s: codes %0d %0d", name, code_short, code_long));

        // done and code clear with en
        en = 1'b0;
        #1;
        check(!done_short && !done_long, {name, ": done clears with en"});
        check(code_short == 0 && code_long == 0, {name, ": code reads 0 while en is low"});

        temp_running = 1'b1;
        ref_running  = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        int cycles;

        // en is undefined at power-up and falls at 1 ns, with the VCOs still
        #1;

        // ratios and trim
        convert("4.0/4.0 MHz",          4.0,  4.0,    0);
        convert("4.8/4.0 MHz",          4.8,  4.0,    0);
        convert("3.4/4.0 MHz",          3.4,  4.0,    0);
        convert("4.0/4.0 MHz trim +5",  4.0,  4.0,    5);
        convert("4.8/4.0 MHz trim -5",  4.8,  4.0,   -5);
        convert("3.4/3.3 MHz trim +37", 3.4,  3.3,   37);

        // clamps and saturation
        convert("clamp low",            0.8,  4.0, -128);
        convert("clamp high",           8.0,  4.0,    0);
        convert("clamp high trim",      7.98, 4.0,  127);
        convert("count saturation",     9.0,  4.0,    0);

        // en dropped while the window is open
        set_frequencies(4.0, 4.0);
        start_conversion(0);
        repeat (SETTLE + 100) @(posedge clk);
        check(dut_short.window && dut_long.window, "abort: window open before en falls");
        en = 1'b0;
        #1;
        check(!dut_short.window && !dut_long.window, "abort: window closes with en");
        for (cycles = 0; cycles < 1000; cycles++) begin
            @(posedge clk);
            if (done_short || done_long) break;
        end
        check(cycles == 1000, "abort: done stays low while en is low");
        convert("after abort",          4.0,  4.0,    0);

        // dead oscillators
        convert_stuck("fout_t held low",  1'b1, 1'b0);
        convert_stuck("fout_t held high", 1'b1, 1'b1);
        convert_stuck("fout_r held low",  1'b0, 1'b0);
        convert_stuck("fout_r held high", 1'b0, 1'b1);

        // temperature oscillator stops inside the window
        set_frequencies(4.0, 4.0);
        start_conversion(0);
        repeat (SETTLE + 200) @(posedge clk);
        temp_level   = 1'b0;
        temp_running = 1'b0;
        cycles = SETTLE + 200;
        while (!(done_short && done_long) && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        check(code_short == CODE_FAULT && code_long == CODE_FAULT,
              $sformatf("fout_t stops in window: codes %0d %0d", code_short, code_long));

        // recovery after a fault
        convert("after fault",          4.8,  4.0,    0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
