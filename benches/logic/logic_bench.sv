`timescale 1ns / 1ps

module logic_harness;

    localparam real PERIOD_NS = 1000.0;
    localparam real IS_A = 1.0e-6;
    localparam int STATES = 4;
    localparam int MAX_SEGMENTS = 8;
    localparam int HOLD_CLOCKS = 8;
    localparam int STOP_CLOCKS = 50;
    localparam int OUTPUT_BITS = 21;

    // rising edges from en_late to the first window, 2 to synchronise, 16 of wake and 2 of reset
    localparam int LEAD_CLOCKS = 20;

    // the logic takes its length on the third edge after en_late rises
    localparam int CAPTURE_CLOCKS = 3;

    localparam logic [1:0] LENGTH_DEFAULT = 2'b00;
    localparam logic [1:0] LENGTH_FAST = 2'b01;
    localparam logic [1:0] LENGTH_FINE = 2'b10;
    localparam logic [1:0] LENGTH_RESERVED = 2'b11;

    logic clk = 1'b0;
    logic running = 1'b0;
    logic en_late = 1'b0;
    logic [1:0] host_length = LENGTH_DEFAULT;
    logic cmp_out, afe_en, int_rst, cmp_en, bs, chop, done;
    logic [1:0] rot;
    logic [12:0] code;
    wire [OUTPUT_BITS-1:0] outputs = {afe_en, int_rst, cmp_en, bs, chop, rot, done, code};

    // afe_io gates the length with en_late, so it clears at once when en_late
    // falls and follows the host 1 ns after en_late rises
    wire released;
    wire [1:0] length;

    assign #(1, 0) released = en_late;
    assign length = host_length & {2{released}};

    fervane_ctrl ctrl (
        .clk, .en_late, .cmp_out, .length, .afe_en, .int_rst, .cmp_en, .bs, .chop, .rot, .done, .code
    );

    fervane_afe_model afe (
        .clk, .int_rst, .cmp_en, .bs, .chop, .rot, .cmp_out
    );

    // The clock toggles on a 500 ns grid while running is set. Every change of
    // en_late, the length and running is placed off that grid, so none races a clock edge.
    always #(PERIOD_NS / 2)
        if (running)
            clk = ~clk;

    function automatic int windows_of(logic [1:0] setting);
        case (setting)
            LENGTH_FAST: return 128;
            LENGTH_FINE: return 8192;
            default:     return 1024;
        endcase
    endfunction

    // a length whose count differs from that of the given one
    function automatic logic [1:0] other_than(logic [1:0] setting);
        return (setting == LENGTH_FINE) ? LENGTH_FAST : LENGTH_FINE;
    endfunction

    int failures = 0;
    int checks = 0;
    int clocks_to_done [4] = '{-1, -1, -1, -1};

    // length and counts of the conversion under way, set as en_late rises
    logic [1:0] selected = LENGTH_DEFAULT;
    int windows_expected = 1024;
    int quarter_clocks = 256;
    int half_clocks = 512;
    int done_clocks = LEAD_CLOCKS + 1024;
    int timeout_clocks = LEAD_CLOCKS + 1024 + 64;

    task automatic check(bit good, string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL length %b at %.3f us: %s", selected, $realtime / 1000.0, what);
        end
    endtask

    // conversion monitors
    int edges = 0;
    int start_edge = -1;
    int done_edge = -1;
    int windows = 0;
    int bitstream_ones = 0;
    int first_bs = -1;
    int segments = 0;
    int segment_rot [MAX_SEGMENTS];
    int segment_windows [MAX_SEGMENTS];
    int chop_errors = 0;
    int sequence_errors = 0;
    int idle_errors = 0;
    int code_errors = 0;
    logic holding = 1'b0;
    logic [12:0] held_code;

    always @(posedge clk)
        if (en_late === 1'b1)
            edges++;

    always @(posedge cmp_en)
        start_edge = edges;

    always @(posedge done)
        done_edge = edges;

    // Outputs are sampled on the falling edge, half a period after the
    // registers move, with edges counting the rising edges since en_late rose.
    always @(negedge clk) begin
        if (en_late === 1'b0) begin
            if (outputs !== '0)
                idle_errors++;
        end else if ({afe_en, int_rst, cmp_en, done} !== {1'(edges < done_clocks), 1'(edges < LEAD_CLOCKS),
                       1'(edges >= LEAD_CLOCKS && edges < done_clocks), 1'(edges >= done_clocks)}) begin
            sequence_errors++;
        end

        if (cmp_en === 1'b1) begin
            if (windows == 0)
                first_bs = (bs === 1'b0) ? 0 : 1;
            if (chop !== 1'(windows >= half_clocks))
                chop_errors++;
            if (segments == 0 || rot !== 2'(segment_rot[segments - 1])) begin
                if (segments < MAX_SEGMENTS) begin
                    segment_rot[segments] = rot;
                    segment_windows[segments] = 0;
                    segments++;
                end
            end
            segment_windows[segments - 1]++;
            bitstream_ones += (bs === 1'b1);
            windows++;
        end else if ({rot, chop, bs} !== 4'd0) begin
            idle_errors++;
        end

        if (done === 1'b1) begin
            if (!holding)
                held_code = code;
            else if (code !== held_code)
                code_errors++;
            holding = 1'b1;
        end else begin
            if (code !== 13'd0)
                code_errors++;
            holding = 1'b0;
        end
    end

    function automatic int rot_of_quarter(int quarter);
        case (quarter)
            0: return 0;
            1: return 1;
            2: return 3;
            default: return 2;
        endcase
    endfunction

    // The model stops the simulation on a pair of rot and chop that has no
    // currents, so the pair is checked first and the bench ends with its count.
    event broken;

    always @(posedge clk) begin
        #1;
        if (cmp_en === 1'b1 && afe.state_of(rot, chop) < 0) begin
            check(1'b0, $sformatf("rot %0d with chop %0d in window %0d", rot, chop, windows));
            -> broken;
        end
    end

    // stimulus
    task automatic at_low_phase;
        @(negedge clk);
        #(PERIOD_NS / 4);
    endtask

    task automatic at_high_phase;
        @(posedge clk);
        #(PERIOD_NS / 4);
    endtask

    task automatic after_edges(int count);
        repeat (count) @(posedge clk);
        #(PERIOD_NS / 4);
    endtask

    task automatic stop_clock_low;
        @(negedge clk);
        running = 1'b0;
    endtask

    task automatic stop_clock_high;
        @(posedge clk);
        running = 1'b0;
    endtask

    task automatic resume_clock(int periods);
        #(periods * PERIOD_NS + PERIOD_NS / 4);
        running = 1'b1;
    endtask

    // The host drives the length in the same step as en_late, so the logic
    // sees 00 at the en_late edge and the length only 1 ns later.
    task automatic rise(logic [1:0] setting, real ratio, string label);
        check(idle_errors == 0, $sformatf("before %s: outputs not off outside the conversion in %0d samples", label, idle_errors));
        for (int state = 0; state < STATES; state++)
            afe.load(state, ratio * IS_A, IS_A);
        selected = setting;
        windows_expected = windows_of(setting);
        quarter_clocks = windows_expected / 4;
        half_clocks = windows_expected / 2;
        done_clocks = LEAD_CLOCKS + windows_expected;
        timeout_clocks = done_clocks + 64;
        edges = 0;
        start_edge = -1;
        done_edge = -1;
        windows = 0;
        bitstream_ones = 0;
        first_bs = -1;
        segments = 0;
        chop_errors = 0;
        sequence_errors = 0;
        idle_errors = 0;
        code_errors = 0;
        en_late = 1'b1;
        host_length = setting;
    endtask

    task automatic fall(string label);
        en_late = 1'b0;
        #0.001;
        check(outputs === '0, $sformatf("%s: outputs %b 1 ps after en_late fell", label, outputs));
    endtask

    task automatic await_done;
        int waited = 0;
        while (done !== 1'b1 && waited < timeout_clocks) begin
            @(posedge clk);
            #1;
            waited++;
        end
        after_edges(HOLD_CLOCKS);
    endtask

    // A first-order loop with the first window forced to bs = 0 leaves the
    // count at ceil((windows - 1) * ratio), so expected codes are exact.
    task automatic verify(int expected, string label);
        int top;
        int saturated;

        top = windows_expected - 1;
        saturated = (bitstream_ones > top) ? top : bitstream_ones;
        check(done === 1'b1, $sformatf("%s: no done after %0d clocks", label, edges));
        check(done_edge == done_clocks,
              $sformatf("%s: done after %0d clocks from en_late, expected %0d", label, done_edge, done_clocks));
        check(start_edge == LEAD_CLOCKS,
              $sformatf("%s: cmp_en after %0d clocks from en_late, expected %0d", label, start_edge, LEAD_CLOCKS));
        check(sequence_errors == 0,
              $sformatf("%s: afe_en, int_rst, cmp_en or done off their clock in %0d samples", label, sequence_errors));
        check(windows == windows_expected,
              $sformatf("%s: %0d windows with cmp_en high, expected %0d", label, windows, windows_expected));
        check(first_bs == 0, $sformatf("%s: bs %0d in the first window", label, first_bs));
        check(code === 13'(expected), $sformatf("%s: code %0d, expected %0d", label, code, expected));
        check(code === 13'(saturated),
              $sformatf("%s: code %0d, but the bitstream holds %0d ones", label, code, bitstream_ones));
        if (windows_expected == 1024)
            check(code[12:10] === 3'b000,
                  $sformatf("%s: code[12:10] %b in a 1024-window conversion", label, code[12:10]));
        check(code_errors == 0, $sformatf("%s: code not 0 before done or not held after, %0d samples", label, code_errors));
        check(chop_errors == 0, $sformatf("%s: chop wrong in %0d windows", label, chop_errors));
        check(idle_errors == 0, $sformatf("%s: outputs not off outside the conversion in %0d samples", label, idle_errors));
        check(segments == STATES,
              $sformatf("%s: rot takes %0d values in turn, expected %0d", label, segments, STATES));
        for (int index = 0; index < STATES && index < segments; index++) begin
            check(segment_rot[index] == rot_of_quarter(index),
                  $sformatf("%s: rot %0d in quarter %0d", label, segment_rot[index], index));
            check(segment_windows[index] == quarter_clocks,
                  $sformatf("%s: rot %0d holds %0d windows, expected %0d", label, segment_rot[index],
                            segment_windows[index], quarter_clocks));
        end
        clocks_to_done[selected] = done_edge;
    endtask

    task automatic convert(logic [1:0] setting, real ratio, int expected, bit high_phase, string label);
        if (high_phase)
            at_high_phase();
        else
            at_low_phase();
        rise(setting, ratio, label);
        await_done();
        verify(expected, label);
        if (high_phase)
            at_low_phase();
        else
            at_high_phase();
        fall(label);
        repeat (2) @(posedge clk);
    endtask

    task automatic finish_conversion(int expected, string label);
        await_done();
        verify(expected, label);
        at_high_phase();
        fall(label);
        repeat (2) @(posedge clk);
    endtask

    task automatic start;
        afe.power_up();
        running = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    task automatic stop;
        check(idle_errors == 0, $sformatf("outputs not off outside the conversion in %0d samples", idle_errors));
        stop_clock_low();
    endtask

    // steady conversions, saturation included
    task automatic run_steady(logic [1:0] setting, int code_low, int code_high, int code_full);
        convert(setting, 0.0, 0, 1'b0, "ratio 0");
        convert(setting, 0.45, code_low, 1'b1, "ratio 0.45");
        convert(setting, 0.55, code_high, 1'b0, "ratio 0.55");
        convert(setting, 1.0, code_full, 1'b1, "ratio 1");
        convert(setting, 1.2, code_full, 1'b0, "ratio 1.2");
    endtask

    task automatic run_length_changes(logic [1:0] setting, int code_low, int code_high);
        // another length until en_late rises
        host_length = other_than(setting);
        convert(setting, 0.55, code_high, 1'b0, "length driven as en_late rises");

        // another length one edge after the capture
        at_low_phase();
        rise(setting, 0.45, "length changed in wake");
        after_edges(CAPTURE_CLOCKS);
        host_length = other_than(setting);
        finish_conversion(code_low, "length changed in wake");

        // another length in the second quarter
        at_low_phase();
        rise(setting, 0.55, "length changed in conversion");
        after_edges(LEAD_CLOCKS + quarter_clocks + 3);
        host_length = other_than(setting);
        finish_conversion(code_high, "length changed in conversion");
    endtask

    task automatic run_disturbances(logic [1:0] setting, int code_low, int code_high, int code_full);
        // en_late falls in the third quarter, then a full conversion
        at_low_phase();
        rise(setting, 0.55, "abort");
        after_edges(LEAD_CLOCKS + half_clocks + 3);
        fall("abort");
        repeat (3) @(posedge clk);
        convert(setting, 0.45, code_low, 1'b0, "after abort");

        // 300 ns low inside a high phase, after done
        at_low_phase();
        rise(setting, 0.45, "short gap after done");
        await_done();
        verify(code_low, "short gap after done");
        @(posedge clk);
        #(PERIOD_NS / 10);
        fall("short gap after done");
        #(0.3 * PERIOD_NS);
        rise(setting, 0.55, "after short gap");
        finish_conversion(code_high, "after short gap");

        // 600 ns low across a falling edge, mid-conversion
        at_low_phase();
        rise(setting, 0.55, "short gap in conversion");
        repeat (LEAD_CLOCKS + quarter_clocks + 5) @(posedge clk);
        #(0.3 * PERIOD_NS);
        fall("short gap in conversion");
        #(0.6 * PERIOD_NS);
        rise(setting, 0.45, "after short gap in conversion");
        finish_conversion(code_low, "after short gap in conversion");

        // clock held low in the fourth quarter
        at_low_phase();
        rise(setting, 0.45, "clock held low");
        repeat (LEAD_CLOCKS + 3 * quarter_clocks + 2) @(posedge clk);
        stop_clock_low();
        resume_clock(STOP_CLOCKS);
        finish_conversion(code_low, "clock held low");

        // The long high phase integrates far more charge than a window, so only
        // a ratio above 1, where every decision asks for IS, keeps the code exact.
        at_low_phase();
        rise(setting, 1.2, "clock held high");
        repeat (LEAD_CLOCKS + quarter_clocks + 1) @(posedge clk);
        stop_clock_high();
        resume_clock(STOP_CLOCKS);
        finish_conversion(code_full, "clock held high");

        // clock held low during wake
        at_low_phase();
        rise(setting, 0.55, "clock held in wake");
        repeat (8) @(posedge clk);
        stop_clock_low();
        resume_clock(STOP_CLOCKS);
        finish_conversion(code_high, "clock held in wake");

        // en_late falls and rises again while the clock is held
        at_low_phase();
        rise(setting, 0.45, "en_late low with clock held");
        repeat (LEAD_CLOCKS + half_clocks + 1) @(posedge clk);
        stop_clock_low();
        #(10 * PERIOD_NS + PERIOD_NS / 4);
        fall("en_late low with clock held");
        #(5 * PERIOD_NS);
        check(outputs === '0, $sformatf("outputs %b with en_late low and the clock held", outputs));
        rise(setting, 0.55, "restart with clock held");
        #(5 * PERIOD_NS);
        running = 1'b1;
        finish_conversion(code_high, "restart with clock held");
    endtask

    task automatic run_length(logic [1:0] setting, int code_low, int code_high, int code_full);
        start();
        run_steady(setting, code_low, code_high, code_full);
        run_length_changes(setting, code_low, code_high);
        run_disturbances(setting, code_low, code_high, code_full);
        stop();
    endtask

endmodule

module logic_bench;

    localparam int WATCHDOG_CLOCKS = 400000;

    logic_harness bench ();

    logic complete = 1'b0;

    task automatic report(int extra_failures);
        $display("failures = %0d", bench.failures + extra_failures);
        $display("checks = %0d", bench.checks);
        if (bench.clocks_to_done[bench.LENGTH_FAST] >= 0)
            $display("clocks_to_done_128 = %0d", bench.clocks_to_done[bench.LENGTH_FAST]);
        if (bench.clocks_to_done[bench.LENGTH_DEFAULT] >= 0)
            $display("clocks_to_done_1024 = %0d", bench.clocks_to_done[bench.LENGTH_DEFAULT]);
        if (bench.clocks_to_done[bench.LENGTH_FINE] >= 0)
            $display("clocks_to_done_8192 = %0d", bench.clocks_to_done[bench.LENGTH_FINE]);
        if (bench.clocks_to_done[bench.LENGTH_RESERVED] >= 0)
            $display("clocks_to_done_reserved = %0d", bench.clocks_to_done[bench.LENGTH_RESERVED]);
        $finish;
    endtask

    // codes at ratios 0.45, 0.55 and 1, ceil((windows - 1) * ratio) capped at windows - 1
    initial begin
        bench.run_length(2'b00, 461, 563, 1023);
        bench.run_length(2'b01, 58, 70, 127);
        bench.run_length(2'b10, 3686, 4506, 8191);
        bench.run_length(2'b11, 461, 563, 1023);
        complete = 1'b1;
        report(0);
    end

    initial begin
        @(bench.broken);
        report(0);
    end

    initial begin
        #(WATCHDOG_CLOCKS * 1000.0);
        if (!complete) begin
            $display("FAIL bench still running after %0d clock periods", WATCHDOG_CLOCKS);
            report(1);
        end
    end

endmodule
