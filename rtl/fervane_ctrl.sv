`timescale 1ns / 1ps

module fervane_ctrl #(
    parameter int CONVERT_CLOCKS = 1024,
    parameter int WAKE_CLOCKS = 16
) (
    input  logic       clk,
    input  logic       en_late,
    input  logic       cmp_out,
    output logic       afe_en,
    output logic       int_rst,
    output logic       cmp_en,
    output logic       bs,
    output logic       chop,
    output logic [1:0] rot,
    output logic       done,
    output logic [9:0] code
);

    localparam int RESET_CLOCKS = 2;
    localparam int QUARTER_CLOCKS = CONVERT_CLOCKS / 4;
    localparam int COUNT_BITS = (CONVERT_CLOCKS > WAKE_CLOCKS) ? $clog2(CONVERT_CLOCKS) : $clog2(WAKE_CLOCKS);

    typedef enum logic [1:0] {
        S_WAKE    = 2'd0,
        S_RESET   = 2'd1,
        S_CONVERT = 2'd2,
        S_DONE    = 2'd3
    } state_t;

    state_t state;
    logic [1:0] sync;
    logic [COUNT_BITS-1:0] count;
    logic [10:0] ones;
    logic started;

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
                S_WAKE:
                    if (count == COUNT_BITS'(WAKE_CLOCKS - 1)) begin
                        state <= S_RESET;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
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
                    if (count == COUNT_BITS'(CONVERT_CLOCKS - 1)) begin
                        state  <= S_DONE;
                        cmp_en <= 1'b0;
                        bs     <= 1'b0;
                        chop   <= 1'b0;
                        rot    <= 2'b00;
                        done   <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                        bs    <= cmp_out;
                        ones  <= ones + {10'd0, cmp_out};
                        if (count == COUNT_BITS'(CONVERT_CLOCKS / 2 - 1))
                            chop <= 1'b1;

                        // gray order 0, 1, 3, 2, so one rot line moves at each quarter
                        if ((count + 1'b1) % COUNT_BITS'(QUARTER_CLOCKS) == '0)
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

    // zero until done; ones stays under 1024 at 1024 windows, and the clamp holds longer conversions at 1023
    assign code = done ? (ones[10] ? 10'h3ff : ones[9:0]) : 10'd0;

endmodule
