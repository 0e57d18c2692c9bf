// ==============================================================================
// ctrl_tb.sv  self-checking testbench of the test controller
// ==============================================================================

module ctrl_tb;

  // ----------------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------------

  localparam realtime PERIOD        = 1000.0;   // ns, 1 MHz
  localparam int      HOLD_EDGES    = 3;
  localparam int      DONE_EDGE     = 8;
  localparam int      SYNC_EDGES    = 2;
  localparam real     LSB_MV        = 7.8125;
  localparam realtime FIRST_SETTLE  = 2200.0;   // ns, leaving code 0
  localparam realtime STEP_SETTLE   = 600.0;    // ns
  localparam realtime MODEL_TICK    = 10.0;     // ns

  // ----------------------------------------------------------------------------
  // Controller
  // ----------------------------------------------------------------------------

  logic       clk;
  logic       rst_n   = 1'b0;
  logic       test_en = 1'b0;
  logic       start   = 1'b0;
  logic [5:0] code_in = '0;
  logic       atb_req = 1'b0;
  logic       trip;
  logic       ready   = 1'b0;
  logic [5:0] code;
  logic       atb_en;
  logic [5:0] result;
  logic       done;

  lt_ctrl dut (.*);

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // ----------------------------------------------------------------------------
  // Threshold and comparator model
  // ----------------------------------------------------------------------------

  // A step away from code 0 settles late because the mirror gate must first
  // charge into conduction. The model therefore catches a short first hold.
  real        sense_mv     = 0.0;
  logic [5:0] settled_code = '0;
  logic [5:0] seen_code    = '0;
  realtime    change_time  = 0.0;
  realtime    settle_time  = STEP_SETTLE;

  initial begin
    #(MODEL_TICK / 2);
    forever begin
      if (code != seen_code) begin
        settle_time = (settled_code == 0) ? FIRST_SETTLE : STEP_SETTLE;
        seen_code   = code;
        change_time = $realtime;
      end
      if ($realtime - change_time >= settle_time) settled_code = seen_code;
      #(MODEL_TICK);
    end
  end

  // lt_comp holds TRIP low while READY is low
  assign trip = ready && sense_mv > real'(settled_code) * LSB_MV;

  // ----------------------------------------------------------------------------
  // Reference and checks
  // ----------------------------------------------------------------------------

  int failures = 0;

  // Linear search, independent of the controller's own method
  function automatic logic [5:0] ideal_code(real mv);
    for (int c = 63; c > 0; c--)
      if (mv > real'(c) * LSB_MV) return 6'(c);
    return '0;
  endfunction

  // Expected code after a given edge of a search, edge 0 sampling start
  function automatic logic [5:0] trial_code(int edge_index, logic [5:0] answer);
    int bit_index;
    logic [5:0] kept;
    if (edge_index < HOLD_EDGES) return 6'b100000;
    bit_index = 5 - (edge_index - HOLD_EDGES);
    if (bit_index <= 0) return answer;
    kept = answer & ~((6'd1 << bit_index) - 6'd1);
    return kept | (6'd1 << (bit_index - 1));
  endfunction

  function automatic void fail(string message);
    failures++;
    $display("FAIL %t  %s", $realtime, message);
  endfunction

  // One edge of a search, sampled just after the edge
  task automatic check_edge(string label, int edge_index, logic [5:0] answer);
    logic [5:0] want_code;
    logic       want_done;
    logic       want_atb;
    want_code = trial_code(edge_index, answer);
    want_done = edge_index >= DONE_EDGE;
    want_atb  = atb_req && edge_index >= DONE_EDGE;
    if (code !== want_code)
      fail($sformatf("%s edge %0d: code %0d, expected %0d", label, edge_index, code, want_code));
    if (done !== want_done)
      fail($sformatf("%s edge %0d: done %b, expected %b", label, edge_index, done, want_done));
    if (atb_en !== want_atb)
      fail($sformatf("%s edge %0d: atb_en %b with atb_req %b, expected %b",
                     label, edge_index, atb_en, atb_req, want_atb));
    if (want_done && result !== answer)
      fail($sformatf("%s edge %0d: result %0d, expected %0d", label, edge_index, result, answer));
  endtask

  // Pulse start with SENSE at mv, and check the edge that samples it
  task automatic pulse_start(string label, real mv);
    @(negedge clk);
    sense_mv = mv;
    start    = 1'b1;
    @(posedge clk);
    #1;
    start = 1'b0;
    check_edge(label, 0, ideal_code(mv));
  endtask

  task automatic follow_search(string label, real mv, int first_edge, int last_edge,
                               bit toggle_atb = 1'b0);
    for (int n = first_edge; n <= last_edge; n++) begin
      if (toggle_atb) begin
        @(negedge clk);
        atb_req = ~atb_req;
      end
      @(posedge clk);
      #1;
      check_edge(label, n, ideal_code(mv));
    end
  endtask

  task automatic full_search(string label, real mv, bit toggle_atb = 1'b0);
    pulse_start(label, mv);
    follow_search(label, mv, 1, DONE_EDGE + 2, toggle_atb);
  endtask

  // A start that must be refused, followed past the edge where done would rise
  task automatic refused_start(string label, real mv, logic [5:0] want_code,
                               logic [5:0] want_result);
    @(negedge clk);
    sense_mv = mv;
    start    = 1'b1;
    @(posedge clk);
    #1;
    start = 1'b0;
    for (int n = 0; n <= DONE_EDGE + 2; n++) begin
      if (n > 0) begin
        @(posedge clk);
        #1;
      end
      if (done !== 1'b0 || code !== want_code || result !== want_result || atb_en !== atb_req)
        fail($sformatf("%s edge %0d: done %b code %0d result %0d atb_en %b, expected 0 %0d %0d %b",
                       label, n, done, code, result, atb_en, want_code, want_result, atb_req));
    end
  endtask

  function automatic real level_mv(int level);
    return (real'(level) + 0.5) * LSB_MV;
  endfunction

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  initial begin
    logic [5:0] kept_result;

    $timeformat(-9, 0, " ns", 0);

    // Reset
    #(PERIOD * 2.3);
    rst_n = 1'b1;
    ready = 1'b1;

    // Normal mode pass-through
    atb_req = 1'b1;
    for (int c = 0; c < 64; c++) begin
      code_in = 6'(c);
      atb_req = c[0];
      #3;
      if (code !== 6'(c))
        fail($sformatf("normal mode: code %0d, expected code_in %0d", code, c));
      if (atb_en !== atb_req)
        fail($sformatf("normal mode: atb_en %b, expected atb_req %b", atb_en, atb_req));
    end

    // Start ignored in normal mode
    atb_req = 1'b1;
    code_in = 6'd17;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    if (done !== 1'b0 || result !== '0 || code !== 6'd17 || atb_en !== 1'b1)
      fail($sformatf("normal mode start: done %b result %0d code %0d atb_en %b",
                     done, result, code, atb_en));

    // Every level, and beyond both ends
    @(negedge clk);
    test_en = 1'b1;
    for (int level = 0; level < 64; level++)
      full_search($sformatf("level %0d", level), level_mv(level));
    full_search("sense -20 mV", -20.0);
    full_search("sense 0 mV", 0.0);
    full_search("sense 600 mV", 600.0);

    // atb_req changing during a search
    full_search("atb_req toggling", level_mv(37), 1'b1);
    atb_req = 1'b1;

    // Return to normal mode and back
    kept_result = result;
    @(negedge clk);
    test_en = 1'b0;
    code_in = 6'd5;
    #1;
    if (code !== 6'd5 || atb_en !== 1'b1)
      fail($sformatf("leaving test mode: code %0d atb_en %b", code, atb_en));
    @(negedge clk);
    test_en = 1'b1;
    #1;
    if (code !== kept_result || done !== 1'b1 || result !== kept_result)
      fail($sformatf("back in test mode: code %0d done %b result %0d, expected %0d",
                     code, done, result, kept_result));

    // Restart at every edge of a running search
    for (int m = 1; m <= DONE_EDGE; m++) begin
      real first_mv;
      real second_mv;
      first_mv  = level_mv((m * 23 + 5) % 64);
      second_mv = level_mv((m * 41 + 50) % 64);
      pulse_start($sformatf("restart %0d, first", m), first_mv);
      follow_search($sformatf("restart %0d, first", m), first_mv, 1, m - 1);
      full_search($sformatf("restart %0d, second", m), second_mv);
    end

    // Leaving test mode aborts a search
    pulse_start("abort", level_mv(9));
    follow_search("abort", level_mv(9), 1, 3);
    @(negedge clk);
    test_en = 1'b0;
    code_in = 6'd44;
    #1;
    if (code !== 6'd44 || atb_en !== 1'b1)
      fail($sformatf("abort: code %0d atb_en %b immediately after test_en fell", code, atb_en));
    repeat (DONE_EDGE) @(posedge clk);
    #1;
    if (done !== 1'b0 || atb_en !== 1'b1)
      fail($sformatf("abort: done %b atb_en %b after the aborted search", done, atb_en));
    @(negedge clk);
    test_en = 1'b1;
    full_search("after abort", level_mv(9));

    // Start refused while READY is low
    begin
      logic [5:0] kept_code;
      kept_result = result;
      kept_code   = code;
      @(negedge clk);
      ready = 1'b0;
      #1;
      if (done !== 1'b0)
        fail($sformatf("READY low: done %b just after READY fell", done));
      repeat (SYNC_EDGES + 1) @(posedge clk);
      refused_start("READY low", level_mv(30), kept_code, kept_result);

      // the synchroniser's second edge after READY rises still refuses
      @(negedge clk);
      ready = 1'b1;
      @(posedge clk);
      refused_start("READY rising", level_mv(30), kept_code, kept_result);
      full_search("READY risen", level_mv(30));
    end

    // READY falling after each edge of a search, and after done
    // A fall within the synchroniser's two cycles of the last decision may
    // still update result, but done must stay low.
    for (int m = 1; m <= DONE_EDGE; m++) begin
      string label;
      label       = $sformatf("READY falling after edge %0d", m);
      kept_result = (m == DONE_EDGE) ? ideal_code(level_mv(52)) : result;
      pulse_start(label, level_mv(52));
      follow_search(label, level_mv(52), 1, m);
      @(negedge clk);
      ready = 1'b0;
      #1;
      if (done !== 1'b0)
        fail($sformatf("%s: done %b just after READY fell", label, done));
      for (int n = m + 1; n <= DONE_EDGE + SYNC_EDGES + 3; n++) begin
        @(posedge clk);
        #1;
        if (done !== 1'b0)
          fail($sformatf("%s edge %0d: done %b", label, n, done));
        if (n > m + SYNC_EDGES && atb_en !== atb_req)
          fail($sformatf("%s edge %0d: atb_en %b, expected %b", label, n, atb_en, atb_req));
        if ((m <= DONE_EDGE - SYNC_EDGES - 1 || m == DONE_EDGE) && result !== kept_result)
          fail($sformatf("%s edge %0d: result %0d, expected %0d", label, n, result, kept_result));
      end
      @(negedge clk);
      ready = 1'b1;
      repeat (SYNC_EDGES + 1) @(posedge clk);
      #1;
      if (done !== 1'b0)
        fail($sformatf("%s: done %b once READY was back", label, done));
      full_search({label, ", search after"}, level_mv((m * 13 + 3) % 64));
    end

    // Reset during and after a search
    for (int m = 1; m <= DONE_EDGE + 1; m += 2) begin
      string label;
      label = $sformatf("reset at edge %0d", m);
      full_search({label, ", before"}, level_mv(45));
      pulse_start(label, level_mv(20));
      follow_search(label, level_mv(20), 1, m);
      #(PERIOD * 0.3);
      rst_n = 1'b0;
      #1;
      if (code !== '0 || done !== 1'b0 || result !== '0 || atb_en !== atb_req)
        fail($sformatf("%s: code %0d done %b result %0d atb_en %b just after rst_n fell",
                       label, code, done, result, atb_en));
      start = 1'b1;
      repeat (2) @(posedge clk);
      #1;
      if (code !== '0 || done !== 1'b0 || result !== '0 || atb_en !== atb_req)
        fail($sformatf("%s: code %0d done %b result %0d atb_en %b during reset",
                       label, code, done, result, atb_en));
      @(negedge clk);
      start = 1'b0;
      rst_n = 1'b1;
      @(posedge clk);
      #1;
      if (code !== '0 || done !== 1'b0 || atb_en !== atb_req)
        fail($sformatf("%s: code %0d done %b atb_en %b after release", label, code, done, atb_en));

      // reset clears the READY synchroniser too
      @(posedge clk);
      full_search({label, ", after"}, level_mv(m * 7));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
