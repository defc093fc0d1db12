`timescale 1ns / 1ps

module fervane_cosim (
    input  logic [2:0]  din,
    output logic [17:0] dout
);

    fervane_ctrl #(
        .CONVERT_CLOCKS(128),
        .WAKE_CLOCKS(16)
    ) ctrl (
        .clk     (din[2]),
        .en_late (din[1]),
        .cmp_out (din[0]),
        .afe_en  (dout[17]),
        .int_rst (dout[16]),
        .cmp_en  (dout[15]),
        .bs      (dout[14]),
        .chop    (dout[13]),
        .rot     (dout[12:11]),
        .done    (dout[10]),
        .code    (dout[9:0])
    );

endmodule
