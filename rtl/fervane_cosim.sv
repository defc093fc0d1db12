`default_nettype none
`timescale 1ns / 1ps

module fervane_cosim (
    input  logic [4:0]  din,
    output logic [20:0] dout
);

    fervane_ctrl #(
        .WAKE_CLOCKS(16)
    ) ctrl (
        .clk     (din[4]),
        .en_late (din[3]),
        .cmp_out (din[2]),
        .length  (din[1:0]),
        .afe_en  (dout[20]),
        .int_rst (dout[19]),
        .cmp_en  (dout[18]),
        .bs      (dout[17]),
        .chop    (dout[16]),
        .rot     (dout[15:14]),
        .done    (dout[13]),
        .code    (dout[12:0])
    );

endmodule

`default_nettype wire
