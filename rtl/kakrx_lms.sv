// Sign-sign LMS for the DFE tap (h1) and the error level (dLev). A qualified sample is an
// error bit whose partner data bit is 1. Each one moves the level accumulator by +1 when
// the error bit is 1 and the tap accumulator by +1 when the error bit equals the bit before
// the partner, otherwise by -1. The accumulators carry six fraction bits below the codes.
module kakrx_lms
  import kakrx_logic_package::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,                    // accumulators to code 0
  input  logic        enable,                   // one update a word
  input  logic [1:0]  shift,                    // partner place
  input  logic [2:0]  bit_index,
  input  logic [7:0]  e_held,
  input  logic [80:0] around,                   // data bits -9 to 71 of the held word
  input  logic        primed,
  output logic [5:0]  tap,
  output logic [5:0]  level,
  output logic [15:0] qualified                 // saturating
);

  localparam int FRACTION = 6;
  localparam int WIDTH = 6 + FRACTION;

  logic [WIDTH-1:0] tap_acc, level_acc;
  logic [7:0]       data, previous, sample;
  logic [3:0]       level_up, level_down, tap_up, tap_down, count;
  logic [4:0]       place;
  logic [16:0]      qualified_sum;

  // partner and the bit before it for each group
  assign place = {shift, bit_index};
  always_comb
    for (int group = 0; group < 8; group++) begin
      data[group]     = around[8 * group + place + 1];
      previous[group] = around[8 * group + place];
    end

  // votes of this word
  assign sample     = primed ? data : '0;
  assign level_up   = ones8(sample & e_held);
  assign level_down = ones8(sample & ~e_held);
  assign tap_up     = ones8(sample & ~(e_held ^ previous));
  assign tap_down   = ones8(sample & (e_held ^ previous));
  assign count      = ones8(sample);
  assign qualified_sum = {1'b0, qualified} + 17'(count);

  // add and clamp to the code range
  function automatic logic [WIDTH-1:0] step(input logic [WIDTH-1:0] acc, input logic [3:0] up,
                                            input logic [3:0] down);
    logic signed [WIDTH+1:0] moved;
    moved = $signed({2'b00, acc}) + $signed({{WIDTH-2{1'b0}}, up}) - $signed({{WIDTH-2{1'b0}}, down});
    if (moved < 0) return '0;
    if (moved > (1 << WIDTH) - 1) return '1;
    return moved[WIDTH-1:0];
  endfunction

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      tap_acc   <= '0;
      level_acc <= '0;
      qualified <= '0;
    end else if (start) begin
      tap_acc   <= '0;
      level_acc <= '0;
      qualified <= '0;
    end else if (enable) begin
      tap_acc   <= step(tap_acc, tap_up, tap_down);
      level_acc <= step(level_acc, level_up, level_down);
      qualified <= qualified_sum[16] ? '1 : qualified_sum[15:0];
    end

  assign tap   = tap_acc[WIDTH-1:FRACTION];
  assign level = level_acc[WIDTH-1:FRACTION];

endmodule
