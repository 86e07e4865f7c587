// Lane logic. The capture stage's words are folded two at a time on a word clock of clk312 / 2,
// which also runs the APB register block. The sequencer trains the lane: while it calibrates
// or adapts its trial codes drive the code outputs, otherwise the registers do. A PRBS
// generator and a checker serve the link test.
module kakrx_logic (
  input  logic        clk312,
  input  logic        reset_n,
  input  logic [31:0] q,
  input  logic [3:0]  e,
  output logic        word_clock,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [2:0]  boost,
  output logic [5:0]  tap,
  output logic [5:0]  level,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic [5:0]  trim_error,
  output logic        cal_zero,
  output logic [63:0] prbs_word
);

  logic        reset312_n, word_reset_n;

  // register fields
  logic        control_start, control_abort, control_clear_counters, control_prbs31;
  logic [2:0]  codes_boost;
  logic [5:0]  codes_tap, codes_level, trims_trim_even, trims_trim_odd, trims_trim_error;
  logic [19:0] settle_limit_words, calibration_limit_words, adaptation_limit_words, lock_limit_words;
  logic [7:0]  sar_settle;
  logic [15:0] adaptation_words, adaptation_minimum, lock_words;

  // words
  logic [63:0] word, held;
  logic [7:0]  e_word, e_held;
  logic [80:0] around;
  logic        primed;

  // training
  logic        sar_start, sar_done, sar_failed, sar_parity;
  logic [1:0]  sar_slicer;
  logic [5:0]  sar_code;
  logic        partner_start, partner_done, partner_found;
  logic [1:0]  partner_shift;
  logic [2:0]  partner_bit;
  logic        lms_start, lms_enable;
  logic [5:0]  lms_tap, lms_level;
  logic [15:0] lms_qualified;
  logic        busy, done, error, calibrating, adapting;
  logic [2:0]  state, cause;
  logic        load_trim_even, load_trim_odd, load_trim_error, load_codes;

  // link
  logic        sync, clean;
  logic [31:0] error_count, bit_count;

  // clocks and resets
  kakrx_reset_sync clk312_reset (.clock(clk312), .reset_n, .synced_n(reset312_n));

  always_ff @(posedge clk312 or negedge reset312_n)
    if (!reset312_n) word_clock <= 1'b0;
    else word_clock <= ~word_clock;

  kakrx_reset_sync word_reset (.clock(word_clock), .reset_n, .synced_n(word_reset_n));

  kakrx_registers registers (
    .pclk(word_clock),
    .presetn(word_reset_n),
    .psel,
    .penable,
    .pwrite,
    .paddr,
    .pwdata,
    .prdata,
    .pready,
    .pslverr,
    .control_start,
    .control_abort,
    .control_clear_counters,
    .control_prbs31,
    .status_busy(busy),
    .status_done(done),
    .status_error(error),
    .status_state(state),
    .status_cause(cause),
    .codes_boost,
    .codes_boost_next(codes_boost),
    .codes_boost_load(1'b0),
    .codes_tap,
    .codes_tap_next(lms_tap),
    .codes_tap_load(load_codes),
    .codes_level,
    .codes_level_next(lms_level),
    .codes_level_load(load_codes),
    .trims_trim_even,
    .trims_trim_even_next(sar_code),
    .trims_trim_even_load(load_trim_even),
    .trims_trim_odd,
    .trims_trim_odd_next(sar_code),
    .trims_trim_odd_load(load_trim_odd),
    .trims_trim_error,
    .trims_trim_error_next(sar_code),
    .trims_trim_error_load(load_trim_error),
    .settle_limit_words,
    .calibration_limit_words,
    .adaptation_limit_words,
    .lock_limit_words,
    .sar_settle,
    .adaptation_words,
    .adaptation_minimum,
    .lock_words,
    .link_sync(sync),
    .link_partner_shift(partner_shift),
    .link_partner_bit(partner_bit),
    .error_count_count(error_count),
    .bit_count_count(bit_count)
  );

  kakrx_word_fold fold (
    .clk312,
    .word_clock,
    .reset_n(word_reset_n),
    .q,
    .e,
    .word,
    .e_word,
    .held,
    .e_held,
    .around,
    .primed
  );

  kakrx_sequencer sequencer (
    .clock(word_clock),
    .reset_n(word_reset_n),
    .start(control_start),
    .abort(control_abort),
    .settle_limit(settle_limit_words),
    .calibration_limit(calibration_limit_words),
    .adaptation_limit(adaptation_limit_words),
    .lock_limit(lock_limit_words),
    .settle(sar_settle),
    .adaptation_words,
    .adaptation_minimum,
    .lock_words,
    .word,
    .sar_start,
    .sar_slicer,
    .sar_done,
    .sar_failed,
    .partner_start,
    .partner_done,
    .partner_found,
    .lms_start,
    .lms_enable,
    .lms_qualified,
    .checker_clean(clean),
    .busy,
    .done,
    .error,
    .state,
    .cause,
    .calibrating,
    .adapting,
    .load_trim_even,
    .load_trim_odd,
    .load_trim_error,
    .load_codes
  );

  kakrx_offset_sar sar (
    .clock(word_clock),
    .reset_n(word_reset_n),
    .start(sar_start),
    .slicer(sar_slicer),
    .settle(sar_settle),
    .word,
    .e_word,
    .code(sar_code),
    .done(sar_done),
    .failed(sar_failed),
    .parity(sar_parity)
  );

  kakrx_partner_search partner (
    .clock(word_clock),
    .reset_n(word_reset_n),
    .start(partner_start),
    .e_held,
    .around,
    .done(partner_done),
    .found(partner_found),
    .shift(partner_shift),
    .bit_index(partner_bit)
  );

  kakrx_lms lms (
    .clock(word_clock),
    .reset_n(word_reset_n),
    .start(lms_start),
    .enable(lms_enable),
    .shift(partner_shift),
    .bit_index(partner_bit),
    .e_held,
    .around,
    .primed,
    .tap(lms_tap),
    .level(lms_level),
    .qualified(lms_qualified)
  );

  kakrx_prbs_generator generator (
    .clock(word_clock),
    .reset_n(word_reset_n),
    .order31(control_prbs31),
    .word(prbs_word)
  );

  kakrx_prbs_checker link_checker (
    .clock(word_clock),
    .reset_n(word_reset_n),
    .order31(control_prbs31),
    .clear(control_clear_counters),
    .received(word),
    .sync,
    .clean,
    .error_count,
    .bit_count
  );

  // code outputs
  always_comb begin
    boost      = codes_boost;
    tap        = calibrating ? 6'd0 : adapting ? lms_tap : codes_tap;
    level      = calibrating ? 6'd0 : adapting ? lms_level : codes_level;
    trim_even  = calibrating && state == 3'd2 ? sar_code : trims_trim_even;
    trim_odd   = calibrating && state == 3'd3 ? sar_code : trims_trim_odd;
    trim_error = calibrating && state == 3'd4 ? sar_code : trims_trim_error;
    cal_zero   = calibrating;
  end

endmodule
