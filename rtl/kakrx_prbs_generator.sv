// PRBS7 or PRBS31 generator, 64 bits a word, word[0] first
module kakrx_prbs_generator
  import kakrx_logic_package::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        order31,
  output logic [63:0] word
);

  logic [30:0] state, history;

  // A switch from PRBS31 can leave seven zeros at the end of the word, so an all-zero state
  // restarts the sequence from all ones instead of locking up.
  assign state = word[63:33];
  assign history = prbs_zero_state(state, order31) ? '1 : state;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) word <= '1;
    else word <= prbs_extend(history, order31);

endmodule
