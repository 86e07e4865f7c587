// Offset calibration of one slicer with cal_zero asserted. Six SAR steps from the MSB each
// drive a trial trim code, wait the settle count and take the majority of 64 decisions of
// that slicer, keeping the bit while the majority is 0. The dividers start in either phase,
// so before the even latch's steps two probes at codes 0 and 63 find which word bits it
// decides, and the odd latch takes the other ones. A result of 0 or 63, or a probe in which
// neither set of bits follows the code, is an end code and fails.
module kakrx_offset_sar
  import kakrx_logic_package::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic [1:0]  slicer,                   // 0 even, 1 odd, 2 error
  input  logic [7:0]  settle,                   // words after each trial code
  input  logic [63:0] word,
  input  logic [7:0]  e_word,
  output logic [5:0]  code,                     // trial, the result once done
  output logic        done,
  output logic        failed,
  output logic        parity                    // word bits of the even latch: 0 even, 1 odd
);

  localparam logic [1:0] SLICER_EVEN = 2'd0;
  localparam logic [1:0] SLICER_ERROR = 2'd2;
  localparam int HALF = 32;                     // of 64 decisions

  typedef enum logic [1:0] {STOPPED, PROBE_LOW, PROBE_HIGH, STEPPING} phase_t;

  phase_t     phase;
  logic [1:0] slicer_held;
  logic [2:0] step, measured, measure_words;
  logic [7:0] waited;
  logic [6:0] even_ones, odd_ones, low_even, low_odd;
  logic [6:0] total_even, total_odd, selected;
  logic [5:0] word_even, word_odd, result, kept;
  logic       measuring, last_word, majority;
  logic signed [7:0] even_rise, odd_rise;

  function automatic logic [31:0] alternate(input logic [63:0] value, input logic odd);
    for (int index = 0; index < 32; index++) alternate[index] = value[2 * index + odd];
  endfunction

  // decisions of this word: data bits of either parity, or the error bits
  assign word_even = slicer_held == SLICER_ERROR ? 6'(ones8(e_word)) : ones32(alternate(word, 1'b0));
  assign word_odd  = ones32(alternate(word, 1'b1));
  assign total_even = even_ones + 7'(word_even);
  assign total_odd  = odd_ones + 7'(word_odd);

  // error bits take eight words for 64 decisions, data bits two
  assign measure_words = slicer_held == SLICER_ERROR ? 3'd7 : 3'd1;
  assign measuring = waited >= settle;
  assign last_word = measuring && measured == measure_words;

  // decision
  assign selected = slicer_held == SLICER_ERROR || !(parity ^ slicer_held[0]) ? total_even : total_odd;
  assign majority = selected > HALF;
  assign kept = majority ? result : code;

  // probe
  assign even_rise = $signed({1'b0, total_even}) - $signed({1'b0, low_even});
  assign odd_rise  = $signed({1'b0, total_odd}) - $signed({1'b0, low_odd});

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase       <= STOPPED;
      slicer_held <= '0;
      step        <= '0;
      waited      <= '0;
      measured    <= '0;
      even_ones   <= '0;
      odd_ones    <= '0;
      low_even    <= '0;
      low_odd     <= '0;
      result      <= '0;
      code        <= 6'd32;
      done        <= 1'b0;
      failed      <= 1'b0;
      parity      <= 1'b0;
    end else if (start) begin
      slicer_held <= slicer;
      waited      <= '0;
      measured    <= '0;
      even_ones   <= '0;
      odd_ones    <= '0;
      result      <= '0;
      step        <= 3'd5;
      done        <= 1'b0;
      failed      <= 1'b0;
      if (slicer == SLICER_EVEN) begin
        phase <= PROBE_LOW;
        code  <= 6'd0;
      end else begin
        phase <= STEPPING;
        code  <= 6'd32;
      end
    end else if (phase != STOPPED) begin
      // settle, then count ones
      if (!measuring) begin
        waited <= waited + 8'd1;
      end else if (!last_word) begin
        measured  <= measured + 3'd1;
        even_ones <= total_even;
        odd_ones  <= total_odd;
      end else begin
        waited    <= '0;
        measured  <= '0;
        even_ones <= '0;
        odd_ones  <= '0;
        case (phase)
          PROBE_LOW: begin
            low_even <= total_even;
            low_odd  <= total_odd;
            phase    <= PROBE_HIGH;
            code     <= 6'd63;
          end

          PROBE_HIGH: begin
            if (even_rise > HALF && even_rise > odd_rise) begin
              parity <= 1'b0;
              phase  <= STEPPING;
              code   <= 6'd32;
            end else if (odd_rise > HALF && odd_rise > even_rise) begin
              parity <= 1'b1;
              phase  <= STEPPING;
              code   <= 6'd32;
            end else begin
              phase  <= STOPPED;
              done   <= 1'b1;
              failed <= 1'b1;
            end
          end

          default: begin
            result <= kept;
            if (step == '0) begin
              code   <= kept;
              phase  <= STOPPED;
              done   <= 1'b1;
              failed <= kept == '0 || kept == '1;
            end else begin
              step <= step - 3'd1;
              code <= kept | (6'd1 << (step - 3'd1));
            end
          end
        endcase
      end
    end

endmodule
