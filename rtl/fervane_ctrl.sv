`default_nettype none
`timescale 1ns / 1ps

module fervane_ctrl #(
    parameter int WAKE_CLOCKS = 16
) (
    input  logic        clk,
    input  logic        en_late,
    input  logic        cmp_out,
    input  logic [1:0]  length,
    output logic        afe_en,
    output logic        int_rst,
    output logic        cmp_en,
    output logic        bs,
    output logic        chop,
    output logic [1:0]  rot,
    output logic        done,
    output logic [12:0] code
);

    localparam int RESET_CLOCKS = 2;
    localparam int COUNT_BITS = 13;

    // conversion lengths; 2'b11 is reserved and runs the default
    localparam logic [1:0] LENGTH_FAST = 2'b01;
    localparam logic [1:0] LENGTH_FINE = 2'b10;

    typedef enum logic [1:0] {
        S_WAKE    = 2'd0,
        S_RESET   = 2'd1,
        S_CONVERT = 2'd2,
        S_DONE    = 2'd3
    } state_t;

    state_t state;
    logic [1:0] sync;
    logic [1:0] mode;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] ones;
    logic [COUNT_BITS-1:0] last;
    logic [COUNT_BITS-1:0] quarter_mask;
    logic started;

    // last window of the captured length
    always_comb
        case (mode)
            LENGTH_FAST: last = COUNT_BITS'(127);
            LENGTH_FINE: last = COUNT_BITS'(8191);
            default:     last = COUNT_BITS'(1023);
        endcase

    // every length is a power of two, so a quarter ends where the low bits of count are all ones
    assign quarter_mask = last >> 2;

    // en_late synchroniser
    always_ff @(posedge clk or negedge en_late)
        if (!en_late)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    // Every other register waits for sync[1], so none of them can change on
    // the clock edge that races the release of en_late.
    always_ff @(posedge clk or negedge en_late) begin
        if (!en_late) begin
            state   <= S_WAKE;
            mode    <= 2'b00;
            count   <= '0;
            ones    <= '0;
            started <= 1'b0;
            cmp_en  <= 1'b0;
            bs      <= 1'b0;
            chop    <= 1'b0;
            rot     <= 2'b00;
            done    <= 1'b0;
        end else if (sync[1]) begin
            case (state)
                S_WAKE: begin
                    // afe_io holds length low until en_late rises, so it is taken two edges later,
                    // on the first edge of the wake, and kept to the end of the conversion
                    if (count == '0)
                        mode <= length;
                    if (count == COUNT_BITS'(WAKE_CLOCKS - 1)) begin
                        state <= S_RESET;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                S_RESET:
                    if (count == COUNT_BITS'(RESET_CLOCKS - 1)) begin
                        state   <= S_CONVERT;
                        count   <= '0;
                        started <= 1'b1;
                        cmp_en  <= 1'b1;
                        // no decision since the reset, so the first window integrates ix alone
                        bs      <= 1'b0;
                    end else begin
                        count <= count + 1'b1;
                    end

                S_CONVERT:
                    if (count == last) begin
                        state  <= S_DONE;
                        cmp_en <= 1'b0;
                        bs     <= 1'b0;
                        chop   <= 1'b0;
                        rot    <= 2'b00;
                        done   <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                        bs    <= cmp_out;
                        // one decision a window after the first, so ones stops at last, the top code of the length
                        ones  <= ones + COUNT_BITS'(cmp_out);
                        if (count == last >> 1)
                            chop <= 1'b1;

                        // gray order 0, 1, 3, 2, so one rot line moves at each quarter
                        if ((count & quarter_mask) == quarter_mask)
                            rot <= {rot[0], ~rot[1]};
                    end

                default: ;
            endcase
        end
    end

    // afe_en has no register because the bias must start on the en_late edge.
    // Both outputs gate a single flop, which keeps them free of glitches.
    assign afe_en  = en_late & ~done;
    assign int_rst = en_late & ~started;

    assign code = done ? ones : '0;

endmodule

`default_nettype wire
