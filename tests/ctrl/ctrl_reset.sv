// ==============================================================================
// ctrl_reset.sv  reset test of lt_ctrl for Icarus
// ==============================================================================

`timescale 1ns / 1ps

module ctrl_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test_en = 1'b0;
  logic       start = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       atb_req = 1'b0;
  logic       trip = 1'b0;
  logic       ready = 1'b0;
  logic [5:0] code;
  logic       atb_en;
  logic [5:0] result;
  logic       done;
  int         unknown = 0;
  int         checks = 0;

  lt_ctrl dut (.*);

  always #500 clk = ~clk;

  // Every output must be 0 or 1 at every check
  task automatic check(input string where);
    checks++;
    if (^{code, atb_en, result, done} === 1'bx) begin
      unknown++;
      $display("unknown output %s at %0t ns: code=%b atb_en=%b result=%b done=%b",
               where, $time, code, atb_en, result, done);
    end
  endtask

  initial begin
    // Registers are unknown until reset is first asserted, 10 ns after start
    #10 rst_n = 1'b0;
    #1 check("in reset");
    repeat (3) @(negedge clk) check("in reset");

    // release, then a search in test mode with a changing trip
    rst_n = 1'b1;
    @(negedge clk) check("after reset");
    ready = 1'b1;
    repeat (2) @(negedge clk) check("READY rising");
    test_en = 1'b1;
    atb_req = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (10) @(negedge clk) begin
      trip = ~trip;
      check("during search");
    end

    // reset in the middle of a second search
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (3) @(negedge clk) check("second search");
    ready = 1'b0;
    repeat (3) @(negedge clk) check("READY low");
    #200 rst_n = 1'b0;
    #1 check("reset during search");
    @(negedge clk) check("reset during search");
    rst_n = 1'b1;
    test_en = 1'b0;
    code_in = 6'd37;
    repeat (2) @(negedge clk) check("normal mode");

    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
