`timescale 1ns / 1ps

module reset_harness #(
    parameter logic [1:0] LENGTH = 2'b00,
    parameter int WINDOWS = 1024
);

    localparam real PERIOD_NS = 1000.0;
    localparam real IS_A = 1.0e-6;
    localparam int STATES = 4;
    localparam int OUTPUT_BITS = 21;
    localparam int DONE_CLOCKS = WINDOWS + 20;
    localparam int TIMEOUT_CLOCKS = DONE_CLOCKS + 64;
    localparam int HOLD_CLOCKS = 8;

    // the logic takes its length on the third edge after en_late rises
    localparam int CAPTURE_CLOCKS = 3;

    // Every register of the logic, en_late and the host's length start
    // unknown. cmp_out stays unknown until the comparator first evaluates, as
    // the SR latch powers up in either state.
    logic clk = 1'b0;
    logic running = 1'b0;
    logic en_late = 1'bx;
    logic [1:0] host_length = 2'bxx;
    logic evaluated = 1'b0;
    logic latch, cmp_out, afe_en, int_rst, cmp_en, bs, chop, done;
    logic [1:0] rot;
    logic [12:0] code;
    wire [OUTPUT_BITS-1:0] outputs = {afe_en, int_rst, cmp_en, bs, chop, rot, done, code};

    // afe_io gates the length with en_late, released 1 ns after en_late rises
    wire released;
    wire [1:0] length;

    assign #(1, 0) released = en_late;
    assign length = host_length & {2{released}};
    assign cmp_out = evaluated ? latch : 1'bx;

    fervane_ctrl ctrl (
        .clk, .en_late, .cmp_out, .length, .afe_en, .int_rst, .cmp_en, .bs, .chop, .rot, .done, .code
    );

    fervane_afe_model afe (
        .clk, .int_rst, .cmp_en, .bs, .chop, .rot, .cmp_out(latch)
    );

    always #(PERIOD_NS / 2)
        if (running)
            clk = ~clk;

    always @(negedge clk)
        if (cmp_en === 1'b1)
            evaluated = 1'b1;

    int failures = 0;
    int edges = 0;
    int done_edge = -1;
    logic armed = 1'b0;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    logic mode_unknown = 1'b0;

    task automatic check(bit good, string what);
        if (!good) begin
            failures++;
            $display("FAIL reset length %b at %.3f us: %s", LENGTH, $realtime / 1000.0, what);
        end
    endtask

    function automatic int unknown_outputs;
        return $countones(unknown_seen);
    endfunction

    task automatic sample;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_seen[index] = 1'b1;
        if ($isunknown(ctrl.mode))
            mode_unknown = 1'b1;
    endtask

    always @(outputs)
        if (armed)
            sample();

    always @(clk)
        if (armed)
            sample();

    always @(posedge clk)
        if (en_late === 1'b1)
            edges++;

    always @(posedge done)
        done_edge = edges;

    // the model stops the simulation on rot and chop with no currents
    event broken;

    always @(posedge clk) begin
        #1;
        if (cmp_en === 1'b1 && afe.state_of(rot, chop) < 0) begin
            sample();
            check(1'b0, $sformatf("rot %b with chop %b while cmp_en is high", rot, chop));
            -> broken;
        end
    end

    // The host's length is unknown except from en_late's rise to the capture,
    // so any use of it outside that span shows on the outputs.
    task automatic run(real ratio, bit through_high, int expected);
        int waited = 0;

        for (int state = 0; state < STATES; state++)
            afe.load(state, ratio * IS_A, IS_A);
        running = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4);
        if (through_high) begin
            en_late = 1'b1;
            repeat (3) @(posedge clk);
            #(PERIOD_NS / 4);
        end
        check($isunknown(outputs), $sformatf("outputs %b known before the first reset", outputs));

        en_late = 1'b0;
        #0.001;
        armed = 1'b1;
        sample();
        check(outputs === '0, $sformatf("outputs %b 1 ps after en_late fell", outputs));
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4);

        edges = 0;
        en_late = 1'b1;
        host_length = LENGTH;
        repeat (CAPTURE_CLOCKS) @(posedge clk);
        #(PERIOD_NS / 4);
        host_length = 2'bxx;
        while (done !== 1'b1 && waited < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #1;
            waited++;
        end
        repeat (HOLD_CLOCKS) @(posedge clk);
        #(PERIOD_NS / 4);
        armed = 1'b0;

        check(done_edge == DONE_CLOCKS,
              $sformatf("done after %0d clocks from en_late, expected %0d", done_edge, DONE_CLOCKS));
        check(code === 13'(expected), $sformatf("code %0d, expected %0d", code, expected));
        check(unknown_seen === '0, $sformatf("output bits %b unknown after reset", unknown_seen));
        check(!mode_unknown, "mode register unknown after reset");
        running = 1'b0;
    endtask

endmodule

module reset_bench;

    reset_harness #(.LENGTH(2'b01), .WINDOWS(128)) bench_128 ();
    reset_harness #(.LENGTH(2'b00), .WINDOWS(1024)) bench_1024 ();
    reset_harness #(.LENGTH(2'b10), .WINDOWS(8192)) bench_8192 ();
    reset_harness #(.LENGTH(2'b11), .WINDOWS(1024)) bench_reserved ();

    task automatic report;
        $display("failures = %0d", bench_128.failures + bench_1024.failures + bench_8192.failures
                 + bench_reserved.failures);
        $display("unknown_outputs = %0d", bench_128.unknown_outputs() + bench_1024.unknown_outputs()
                 + bench_8192.unknown_outputs() + bench_reserved.unknown_outputs());
        $finish;
    endtask

    // ceil(127 * 0.25) = 32, ceil(8191 * 0.75) = 6144 sets code[12], and a ratio above 1 fills every window
    initial begin
        bench_128.run(0.25, 1'b1, 32);
        bench_1024.run(1.2, 1'b0, 1023);
        bench_8192.run(0.75, 1'b0, 6144);
        bench_reserved.run(1.2, 1'b1, 1023);
        report();
    end

    initial begin
        @(bench_128.broken or bench_1024.broken or bench_8192.broken or bench_reserved.broken);
        report();
    end

endmodule
