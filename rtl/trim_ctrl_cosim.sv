// Trim controller for d_cosim

`timescale 1ns / 1ps

module trim_ctrl_cosim (
    input  logic [9:0]  din,
    output logic [13:0] dout
);

    trim_ctrl controller (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .test_mode (din[2]),
        .cmp_below (din[3]),
        .fuse      (din[8:4]),
        .pd        (din[9]),
        .dac_code  (dout[4:0]),
        .strobe    (dout[5]),
        .test_en   (dout[6]),
        .trim_code (dout[11:7]),
        .trim_done (dout[12]),
        .trim_err  (dout[13])
    );

endmodule
