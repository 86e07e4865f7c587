// Self-synchronising PRBS checker. Out of sync it predicts each bit from the received bits
// before it and takes sync on an error-free word. In sync a reference runs on from the
// received state, so every wrong bit counts once. An all-zero state, a word with fewer than
// three ones or more than eight errors in a word is loss of sync. The counters run in sync.
module kakrx_prbs_checker
  import kakrx_logic_package::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        order31,
  input  logic        clear,                    // counters
  input  logic [63:0] received,
  output logic        sync,
  output logic        clean,                    // last word in sync without errors
  output logic [31:0] error_count,
  output logic [31:0] bit_count
);

  localparam int MINIMUM_ONES = 3;
  localparam int MOST_ERRORS = 8;

  logic [30:0] received_history, reference, state;
  logic [63:0] expected, mismatch;
  logic [6:0]  errors, ones;
  logic        order_held, zero_state, acquire, lose;
  logic [32:0] error_sum, bit_sum;

  // prediction
  assign state = sync ? reference : received_history;
  assign zero_state = prbs_zero_state(state, order31);
  assign expected = sync ? prbs_extend(reference, order31)
                         : prbs_predict(received, received_history, order31);
  assign mismatch = received ^ expected;
  assign errors = ones64(mismatch);
  assign ones = ones64(received);

  // sync rules
  assign acquire = !sync && order31 == order_held && !zero_state && errors == '0
                   && ones >= MINIMUM_ONES;
  assign lose = sync && (order31 != order_held || zero_state || ones < MINIMUM_ONES
                         || errors > MOST_ERRORS);

  assign error_sum = {1'b0, error_count} + 33'(errors);
  assign bit_sum = {1'b0, bit_count} + 33'd64;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      received_history <= '0;
      reference        <= '0;
      order_held       <= 1'b0;
      sync             <= 1'b0;
      clean            <= 1'b0;
      error_count      <= '0;
      bit_count        <= '0;
    end else begin
      received_history <= received[63:33];
      reference        <= sync ? expected[63:33] : received[63:33];
      order_held       <= order31;
      sync             <= acquire || (sync && !lose);
      clean            <= sync && !lose && errors == '0;

      // counters, saturating
      if (clear) begin
        error_count <= '0;
        bit_count   <= '0;
      end else if (sync) begin
        error_count <= error_sum[32] ? '1 : error_sum[31:0];
        bit_count   <= bit_sum[32] ? '1 : bit_sum[31:0];
      end
    end

endmodule
