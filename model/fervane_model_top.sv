`default_nettype none
`timescale 1ns / 1ps

module fervane_model_top #(
    parameter real PERIOD_NS = 1000.0
);

    localparam int STATES = 4;
    localparam int COLUMNS = 1 + 2 * STATES;
    localparam int TIMEOUT_CLOCKS = 8192 + 64;

    logic clk = 1'b0;
    logic en_late = 1'b0;
    logic cmp_out, afe_en, int_rst, cmp_en, bs, chop, done;
    logic [1:0] rot;
    logic [1:0] length = 2'b00;
    logic [12:0] code;

    fervane_ctrl ctrl (
        .clk, .en_late, .cmp_out, .length, .afe_en, .int_rst, .cmp_en, .bs, .chop, .rot, .done, .code
    );

    fervane_afe_model afe (
        .clk, .int_rst, .cmp_en, .bs, .chop, .rot, .cmp_out
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    string table_path, codes_path, line;
    int table_file, codes_file, fields, clocks, conversions, selected;
    real temp_c;
    real current [2 * STATES];

    // one line a temperature: temp_c, then ix and is of each state in the order
    // (rot 0, chop 0), (rot 1, chop 0), (rot 3, chop 1), (rot 2, chop 1)
    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no +table=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no +codes=FILE");
        // the length pins, 0 to 3, held for every conversion
        if ($value$plusargs("length=%d", selected)) begin
            if (selected < 0 || selected > 3)
                $fatal(1, "+length=%0d is not a two-bit length", selected);
            length = 2'(selected);
        end
        table_file = $fopen(table_path, "r");
        if (table_file == 0)
            $fatal(1, "cannot read %s", table_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "cannot write %s", codes_path);

        conversions = 0;
        while ($fgets(line, table_file) > 0) begin
            if (line == "\n")
                continue;
            fields = $sscanf(line, "%f %f %f %f %f %f %f %f %f", temp_c,
                             current[0], current[1], current[2], current[3],
                             current[4], current[5], current[6], current[7]);
            if (fields != COLUMNS)
                $fatal(1, "%s: %0d fields in line %0d, not %0d", table_path, fields, conversions + 1, COLUMNS);
            foreach (current[k])
                if (!(current[k] > 0.0 && current[k] < 1.0e-3))
                    $fatal(1, "%s: current %g out of range in line %0d", table_path, current[k], conversions + 1);

            // power down between conversions, as en low does
            @(negedge clk);
            en_late = 1'b0;
            repeat (2) @(negedge clk);
            afe.power_up();
            for (int state = 0; state < STATES; state++)
                afe.load(state, current[2 * state], current[2 * state + 1]);
            #(PERIOD_NS / 4) en_late = 1'b1;

            clocks = 0;
            while (!done) begin
                @(posedge clk);
                clocks++;
                if (clocks > TIMEOUT_CLOCKS)
                    $fatal(1, "no done after %0d clocks", clocks);
            end
            @(negedge clk);
            $fdisplay(codes_file, "%.4f %0d", temp_c, code);
            conversions++;
        end

        if (conversions == 0)
            $fatal(1, "%s holds no conversion", table_path);
        $fclose(table_file);
        $fclose(codes_file);
        $finish;
    end

endmodule

`default_nettype wire
