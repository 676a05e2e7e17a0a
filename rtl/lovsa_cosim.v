`timescale 1ps / 1ps

// One input and one output vector, because vlnggen reorders the ports of the top module by their C
// type. The 34-bit output is split into two 17-bit halves, because the d_cosim shim tests each
// output bit with a shift of an int and misreads a port wider than 32 bits. Both halves are of one
// C type, so they stay in this order and the deck lists all 34 bits, most significant first.
module lovsa_cosim (
  input  wire [29:0] din,
  output wire [16:0] dout_high,
  output wire [16:0] dout_low
);

  wire [33:0] dout;

  // the deck has no use for read data
  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  assign {dout_high, dout_low} = dout;

  lovsa_ctrl ctrl (
    .refclk     (din[28]),
    .rst_n      (din[29]),
    .stage      (din[27:24]),
    .stage_copy (din[23:21]),
    .reg_addr   (din[18:16]),
    .reg_wdata  (din[15:0]),
    .reg_we     (din[20]),
    .reg_re     (din[19]),
    .reg_rdata  (reg_rdata),
    .band       (dout[33:28]),
    .trim       (dout[27:20]),
    .fcode      (dout[19:11]),
    .tune_force (dout[10]),
    .pump_en    (dout[9]),
    .lock       (dout[8]),
    .cycle_count(dout[7:0])
  );

endmodule
