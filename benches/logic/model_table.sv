`timescale 1ns/1ps
// ---------------------------------------------------------------------------
// model_table.sv   VCO model parameters read from a table file
// ---------------------------------------------------------------------------

module model_table;

    localparam int MAX_ROWS = 8;
    localparam int MIN_ROWS = 3;

    real temp_c [MAX_ROWS];
    real f0_t   [MAX_ROWS];
    real k_t    [MAX_ROWS];
    real i_t    [MAX_ROWS];
    real f0_r   [MAX_ROWS];
    real k_r    [MAX_ROWS];
    real i_r    [MAX_ROWS];
    int  rows_read = 0;

    function automatic bit is_comment(input string line);
        byte character;

        for (int index = 0; index < line.len(); index++) begin
            character = line[index];
            if (character != " " && character != "\t")
                return character == "#" || character == "\n" || character == "\r";
        end
        return 1'b1;
    endfunction

    // -----------------------------------------------------------------------
    // Table file
    // -----------------------------------------------------------------------
    // The file is named by +model=PATH. A line that does not hold exactly
    // seven numbers stops the run, so a damaged table never reads as zeros.

    task automatic load();
        string path;
        string line;
        string rest;
        int    file;
        int    fields;
        int    count;
        real   values [7];

        if (!$value$plusargs("model=%s", path))
            $fatal(1, "model_table: no +model=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_table: cannot open %s", path);

        count = 0;
        while ($fgets(line, file) > 0) begin
            if (is_comment(line))
                continue;
            rest = "";
            fields = $sscanf(line, "%f %f %f %f %f %f %f %s", values[0], values[1], values[2],
                             values[3], values[4], values[5], values[6], rest);
            if (fields != 7 || rest != "")
                $fatal(1, "model_table: %s: not seven numbers: %s", path, line);
            if (count == MAX_ROWS)
                $fatal(1, "model_table: %s: more than %0d rows", path, MAX_ROWS);
            temp_c[count] = values[0];
            f0_t[count]   = values[1];
            k_t[count]    = values[2];
            i_t[count]    = values[3];
            f0_r[count]   = values[4];
            k_r[count]    = values[5];
            i_r[count]    = values[6];
            count++;
        end
        $fclose(file);

        if (count < MIN_ROWS)
            $fatal(1, "model_table: %s: %0d rows, fewer than %0d", path, count, MIN_ROWS);
        rows_read = count;
    endtask

    function automatic int find(input real temperature);
        for (int row = 0; row < rows_read; row++)
            if (temp_c[row] > temperature - 0.5 && temp_c[row] < temperature + 0.5)
                return row;
        $fatal(1, "model_table: no row at %.1f C", temperature);
        return 0;
    endfunction

endmodule
