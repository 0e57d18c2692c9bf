// ==============================================================================
// lt_ctrl_cosim.v  packed-port wrapper of lt_ctrl for d_cosim
// ==============================================================================

// din = {clk, rst_n, test_en, start, code_in[5:0], atb_req, trip, ready} and dout = {code[5:0], atb_en, result[5:0], done}, listed on the d_cosim instance in this order
module lt_ctrl_cosim (
    input  wire [12:0] din,
    output wire [13:0] dout
);

  lt_ctrl ctrl (
      .clk     (din[12]),
      .rst_n   (din[11]),
      .test_en (din[10]),
      .start   (din[9]),
      .code_in (din[8:3]),
      .atb_req (din[2]),
      .trip    (din[1]),
      .ready   (din[0]),
      .code    (dout[13:8]),
      .atb_en  (dout[7]),
      .result  (dout[6:1]),
      .done    (dout[0])
  );

endmodule
