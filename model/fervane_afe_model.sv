`default_nettype none
`timescale 1ns / 1ps

module fervane_afe_model #(
    parameter real CINT = 4.4e-12,
    parameter real VCM = 0.85
) (
    input  logic       clk,
    input  logic       int_rst,
    input  logic       cmp_en,
    input  logic       bs,
    input  logic       chop,
    input  logic [1:0] rot,
    output logic       cmp_out
);

    localparam int STATES = 4;

    // currents of the four conversion states, in the order the logic runs them
    real ix [STATES];
    real is [STATES];

    // vint less vcm left by the reset switch, and the comparator's input offset
    real reset_offset = 0.0;
    real comparator_offset = 0.0;

    real vint = VCM;
    realtime rise_time = 0;

    function automatic int state_of(logic [1:0] rotation, logic chopped);
        case ({chopped, rotation})
            3'b0_00: return 0;
            3'b0_01: return 1;
            3'b1_11: return 2;
            3'b1_10: return 3;
            default: return -1;
        endcase
    endfunction

    task automatic load(int state, real ix_state, real is_state);
        ix[state] = ix_state;
        is[state] = is_state;
    endtask

    // the logic ignores the latch until the first evaluation, so its power-up state is arbitrary
    task automatic power_up;
        vint = VCM + reset_offset;
        cmp_out = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("reset_offset_mv=%f", reset_offset));
        void'($value$plusargs("comparator_offset_mv=%f", comparator_offset));
        reset_offset = reset_offset * 1e-3;
        comparator_offset = comparator_offset * 1e-3;
        power_up();
    end

    always @(posedge clk)
        rise_time = $realtime;

    // inverting integrator: ix into the virtual ground lowers vint, is raises it
    always @(negedge clk) begin
        real window;
        int state;

        window = ($realtime - rise_time) * 1e-9;
        if (int_rst) begin
            vint = VCM + reset_offset;
        end else if (cmp_en) begin
            state = state_of(rot, chop);
            if (state < 0)
                $fatal(1, "no currents for rot %0d with chop %0d", rot, chop);
            vint = vint - ix[state] * window / CINT;
            if (bs)
                vint = vint + is[state] * window / CINT;
        end

        // decision while clk is low, held by the SR latch
        if (cmp_en)
            cmp_out = (vint < VCM + comparator_offset);
    end

endmodule

`default_nettype wire
