`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// tb_logic.sv   self-checking bench of the counter on the VCO model
// ---------------------------------------------------------------------------

module tb_logic;

    localparam real CLK_HALF_NS   = 50.0;
    localparam real CLK_S         = 100.0e-9;
    localparam int  WINDOW_LOG2   = 12;
    localparam int  WINDOW        = 2 ** WINDOW_LOG2;
    localparam int  SETTLE        = 512;
    localparam int  TIMEOUT       = 65536;
    localparam int  TIMEOUT_SLACK = 4;
    localparam int  CYCLE_LIMIT   = 70000;
    localparam int  HOLD_CYCLES   = 100;
    localparam int  CODE_MAX      = 4094;
    localparam int  CODE_FAULT    = 4095;
    localparam real MU_LOW        = 0.02;
    localparam real MU_HIGH       = 0.985;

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
    logic        vco_t;
    logic        vco_r;
    logic        fout_t;
    logic        fout_r;
    logic        held_t  = 1'b0;
    logic        held_r  = 1'b0;
    logic        level_t = 1'b0;
    logic        level_r = 1'b0;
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
        .fout_t (vco_t),
        .fout_r (vco_r)
    );

    // A held output stands for a dead ring while the model keeps running.
    assign fout_t = held_t ? level_t : vco_t;
    assign fout_r = held_r ? level_r : vco_r;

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
    // Checks
    // -----------------------------------------------------------------------

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic real clamp(input real value);
        if (value < 0.0)
            return 0.0;
        if (value > CODE_MAX)
            return CODE_MAX;
        return value;
    endfunction

    // Past a clamp by more than one count the code must sit exactly on it.
    task automatic check_code(input string name, input real exact);
        real expected;

        expected = clamp(exact);
        if (exact < -1.0 || exact > CODE_MAX + 1.0)
            check(!$isunknown(code) && code == int'(expected),
                  $sformatf("%s: code %0d, expected %0d (sum %.2f)", name, code, int'(expected), exact));
        else
            check(!$isunknown(code) && code >= expected - 1.0 && code <= expected + 1.0,
                  $sformatf("%s: code %0d, expected %.2f within 1", name, code, expected));
    endtask

    // -----------------------------------------------------------------------
    // Model inputs
    // -----------------------------------------------------------------------

    function automatic real temperature_hz();
        return f0_t + k_t * i_t;
    endfunction

    function automatic real reference_hz();
        return f0_r + k_r * i_r / 2.0;
    endfunction

    function automatic real ratio();
        return temperature_hz() / (2.0 * reference_hz());
    endfunction

    task automatic set_row(input real temperature);
        int row;

        row  = rows.find(temperature);
        f0_t = rows.f0_t[row];
        k_t  = rows.k_t[row];
        i_t  = rows.i_t[row];
        f0_r = rows.f0_r[row];
        k_r  = rows.k_r[row];
        i_r  = rows.i_r[row];
        if (temperature_hz() <= 0.0 || reference_hz() <= 0.0 || k_t <= 0.0)
            $fatal(1, "tb_logic: row at %.1f C gives no usable rings", temperature);
    endtask

    // The reference ring keeps the row's current, and i_t is set for the ratio.
    task automatic set_ratio(input real temperature, input real mu);
        set_row(temperature);
        i_t = (2.0 * reference_hz() * mu - f0_t) / k_t;
    endtask

    // -----------------------------------------------------------------------
    // Conversions
    // -----------------------------------------------------------------------

    task automatic start(input int trim_value);
        en   = 1'b0;
        trim = trim_value[7:0];
        repeat (2) @(posedge clk);
        #13 en = 1'b1;
    endtask

    // Clock cycles from en rising to done, CYCLE_LIMIT if done never rises.
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            if (done === 1'b1)
                break;
        end
    endtask

    task automatic convert(input string name, input int trim_value);
        real         exact;
        int          cycles;
        logic [11:0] result;

        exact = WINDOW * ratio() + trim_value;
        start(trim_value);
        wait_done(cycles);
        check(done === 1'b1 && cycles < TIMEOUT - TIMEOUT_SLACK,
              $sformatf("%s: no done before the timeout, %0d cycles", name, cycles));
        check_code(name, exact);

        result = code;
        repeat (HOLD_CYCLES) @(posedge clk);
        #1;
        check(done === 1'b1 && code === result,
              $sformatf("%s: result not held for %0d cycles", name, HOLD_CYCLES));
    endtask

    task automatic convert_held(input string name, input bit hold_temperature, input bit level);
        int cycles;

        set_row(27.0);
        held_t  = hold_temperature;
        held_r  = !hold_temperature;
        level_t = level;
        level_r = level;
        start(0);
        wait_done(cycles);
        check(done === 1'b1 && cycles >= TIMEOUT - TIMEOUT_SLACK && cycles <= TIMEOUT + TIMEOUT_SLACK,
              $sformatf("%s: done after %0d cycles, expected %0d", name, cycles, TIMEOUT));
        check(code === CODE_FAULT, $sformatf("%s: code %0d, expected %0d", name, code, CODE_FAULT));

        en = 1'b0;
        #1;
        check(done === 1'b0 && code === 12'd0, {name, ": outputs do not clear with en"});
        held_t = 1'b0;
        held_r = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        int window_cycles;

        rows.load();

        // en is undefined at power-up
        #1 en = 1'b0;

        // temperatures
        set_row(-20.0);
        convert("-20 C", 0);
        set_row(27.0);
        convert("27 C", 0);
        set_row(85.0);
        convert("85 C", 0);

        // second conversion
        set_row(27.0);
        convert("27 C first", 0);
        en = 1'b0;
        #1;
        check(done === 1'b0 && code === 12'd0, "27 C first: outputs do not clear with en");
        convert("27 C second", 0);

        // trim ends and clamps
        set_row(27.0);
        convert("27 C trim -128", -128);
        convert("27 C trim +127", 127);
        set_ratio(27.0, MU_LOW);
        convert("clamp low, trim -128", -128);
        set_ratio(27.0, MU_HIGH);
        convert("clamp high, trim +127", 127);

        // en dropped halfway through the window
        set_row(27.0);
        window_cycles = int'(WINDOW / reference_hz() / CLK_S);
        start(0);
        repeat (SETTLE + window_cycles / 2) @(posedge clk);
        #29;
        check(done === 1'b0, "abort: done before en falls");
        en = 1'b0;
        #1;
        check(done === 1'b0 && code === 12'd0, "abort: outputs do not clear with en");
        repeat (10) @(posedge clk);
        convert("27 C after abort", 0);

        // dead rings
        convert_held("fout_t held low", 1'b1, 1'b0);
        convert_held("fout_t held high", 1'b1, 1'b1);
        convert_held("fout_r held low", 1'b0, 1'b0);
        convert_held("fout_r held high", 1'b0, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
