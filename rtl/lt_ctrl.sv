// ==============================================================================
// lt_ctrl.sv  test controller and trip code search
// ==============================================================================

module lt_ctrl #(
    parameter int HOLD = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       start,
    input  logic [5:0] code_in,
    input  logic       atb_req,
    input  logic       trip,
    input  logic       ready,
    output logic [5:0] code,
    output logic       atb_en,
    output logic [5:0] result,
    output logic       done
);

  localparam int WAIT_BITS = $clog2(HOLD + 1);

  logic [5:0]           trial;
  logic [5:0]           bit_mask;
  logic [WAIT_BITS-1:0] wait_count;
  logic                 busy;
  logic [5:0]           decided;
  logic                 ready_meta;
  logic                 ready_sync;
  logic                 found;

  // READY synchroniser
  // READY comes from the analog hold timer with no relation to clk.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= ready;
      ready_sync <= ready_meta;
    end
  end

  // TRIP is sampled a full step after each code change, so it has no synchroniser.
  assign decided = trip ? trial : trial & ~bit_mask;

  // Search
  // TRIP is held low while READY is low, so a search is refused or abandoned
  // then rather than return a code of all zeros as found.
  // The first trial code is held for HOLD cycles because the mirror gate
  // starts far from conduction when the search begins at code 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial      <= '0;
      bit_mask   <= '0;
      wait_count <= '0;
      busy       <= 1'b0;
      result     <= '0;
      found      <= 1'b0;
    end else if (!ready_sync) begin
      busy       <= 1'b0;
      found      <= 1'b0;
    end else if (test_en && start) begin
      trial      <= 6'b100000;
      bit_mask   <= 6'b100000;
      wait_count <= WAIT_BITS'(HOLD - 1);
      busy       <= 1'b1;
      found      <= 1'b0;
    end else if (!test_en) begin
      busy       <= 1'b0;
    end else if (busy) begin
      if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else begin
        trial    <= decided | (bit_mask >> 1);
        bit_mask <= bit_mask >> 1;
        if (bit_mask[0]) begin
          busy   <= 1'b0;
          result <= decided;
          found  <= 1'b1;
        end
      end
    end
  end

  // Outputs
  // Normal mode is a plain pass-through, so reset clears CODE only in test mode.
  assign code   = test_en ? trial : code_in;
  assign atb_en = atb_req && !(test_en && busy);

  // The READY pin itself also gates done, so done falls at once. A result
  // decided on a held TRIP within the synchroniser's two cycles is cleared
  // long before the hold timer can raise READY again.
  assign done   = found && ready_sync && ready;

endmodule
