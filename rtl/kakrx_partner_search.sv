// Error partner search. The error bit of group k belongs to data bit 8 * (k + shift) + bit,
// shift -1, 0 or +1 and bit 0 to 7, depending on how the dividers started. Over 256 error
// samples we count how often each of the 24 candidates agrees with the error bit, taken at
// level 0 where the error slicer is a second data slicer. Then a scan of one candidate a
// word picks the partner, which must agree on 7/8 of the samples and beat every other.
module kakrx_partner_search
  import kakrx_logic_package::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [7:0]  e_held,
  input  logic [80:0] around,                   // data bits -9 to 71 of the held word
  output logic        done,
  output logic        found,
  output logic [1:0]  shift,                    // 0: -1, 1: 0, 2: +1 group
  output logic [2:0]  bit_index
);

  localparam int CANDIDATES = 24;
  localparam int SAMPLE_WORDS = 32;             // 256 error samples
  localparam int MINIMUM_AGREEMENT = 224;       // 7/8 of them

  logic [8:0] agreement [CANDIDATES];
  logic [7:0] partners [CANDIDATES];
  logic [3:0] agreeing [CANDIDATES];
  logic [5:0] sample_word;
  logic [4:0] scan;
  logic [8:0] best, best_next;
  logic [4:0] best_index, best_index_next;
  logic       tie, tie_next, counting, scanning;

  // agreement of every candidate in this word
  always_comb
    for (int candidate = 0; candidate < CANDIDATES; candidate++) begin
      for (int group = 0; group < 8; group++)
        partners[candidate][group] = around[8 * group + candidate + 1];
      agreeing[candidate] = ones8(~(e_held ^ partners[candidate]));
    end

  // scan step
  always_comb begin
    best_next       = best;
    best_index_next = best_index;
    tie_next        = tie;
    if (agreement[scan] > best) begin
      best_next       = agreement[scan];
      best_index_next = scan;
      tie_next        = 1'b0;
    end else if (agreement[scan] == best) begin
      tie_next = 1'b1;
    end
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      for (int candidate = 0; candidate < CANDIDATES; candidate++) agreement[candidate] <= '0;
      sample_word <= '0;
      scan        <= '0;
      best        <= '0;
      best_index  <= '0;
      tie         <= 1'b0;
      counting    <= 1'b0;
      scanning    <= 1'b0;
      done        <= 1'b0;
      found       <= 1'b0;
      shift       <= '0;
      bit_index   <= '0;
    end else if (start) begin
      for (int candidate = 0; candidate < CANDIDATES; candidate++) agreement[candidate] <= '0;
      sample_word <= '0;
      counting    <= 1'b1;
      scanning    <= 1'b0;
      done        <= 1'b0;
      found       <= 1'b0;
    end else if (counting) begin
      for (int candidate = 0; candidate < CANDIDATES; candidate++)
        agreement[candidate] <= agreement[candidate] + 9'(agreeing[candidate]);
      sample_word <= sample_word + 6'd1;
      if (sample_word == SAMPLE_WORDS - 1) begin
        counting <= 1'b0;
        scanning <= 1'b1;
        scan     <= '0;
        best     <= '0;
        best_index <= '0;
        tie      <= 1'b0;
      end
    end else if (scanning) begin
      best       <= best_next;
      best_index <= best_index_next;
      tie        <= tie_next;
      scan       <= scan + 5'd1;
      if (scan == CANDIDATES - 1) begin
        scan      <= '0;
        scanning  <= 1'b0;
        done      <= 1'b1;
        found     <= !tie_next && best_next >= MINIMUM_AGREEMENT;
        shift     <= best_index_next[4:3];
        bit_index <= best_index_next[2:0];
      end
    end

endmodule
