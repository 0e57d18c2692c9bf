// ==============================================================================
// lt_ctrl_cosim.v  packed-port wrapper of lt_ctrl for d_cosim
// ==============================================================================

// din = {clk, rst_n, test_en, start, code_in[5:0], atb_req, trip} and dout = {code[5:0], atb_en, result[5:0], done}, listed on the d_cosim instance in this order
module lt_ctrl_cosim (
    input  wire [11:0] din,
    output wire [13:0] dout
);

  lt_ctrl ctrl (
      .clk     (din[11]),
      .rst_n   (din[10]),
      .test_en (din[9]),
      .start   (din[8]),
      .code_in (din[7:2]),
      .atb_req (din[1]),
      .trip    (din[0]),
      .code    (dout[13:8]),
      .atb_en  (dout[7]),
      .result  (dout[6:1]),
      .done    (dout[0])
  );

endmodule
