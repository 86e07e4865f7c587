// Word folding. Two consecutive captures make one word, the earlier in word[31:0]. The
// earlier capture is held on clk312 at the edge where the word clock falls, so it is steady
// when the word clock rises and takes the later capture straight from q and e. Two more
// words of history give the error partner search and the LMS the group after each word
// and the bits before it.
module kakrx_word_fold (
  input  logic        clk312,
  input  logic        word_clock,
  input  logic        reset_n,                  // word clock domain
  input  logic [31:0] q,
  input  logic [3:0]  e,
  output logic [63:0] word,                     // newest word
  output logic [7:0]  e_word,
  output logic [63:0] held,                     // word before it, whose error bits are judged
  output logic [7:0]  e_held,
  output logic [80:0] around,                   // bits -9 to 71 of the held word
  output logic        primed                    // held word and the bits before it are real
);

  logic [35:0] first;
  logic [8:0]  tail;
  logic [1:0]  filled;

  // first fold register
  always_ff @(posedge clk312)
    if (word_clock) first <= {e, q};

  always_ff @(posedge word_clock or negedge reset_n)
    if (!reset_n) begin
      word   <= '0;
      e_word <= '0;
      held   <= '0;
      e_held <= '0;
      tail   <= '0;
      filled <= '0;
    end else begin
      word   <= {q, first[31:0]};
      e_word <= {e, first[35:32]};
      held   <= word;
      e_held <= e_word;
      tail   <= held[63:55];
      if (filled != 2'd3) filled <= filled + 2'd1;
    end

  assign around = {word[7:0], held, tail};
  assign primed = filled == 2'd3;

endmodule
