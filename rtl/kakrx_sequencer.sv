// Training sequencer. A start runs settle, the offset calibration of the even, odd and error
// slicers, adaptation (error partner search, then SS-LMS) and PRBS lock, and ends in done.
// Each running state has its own time-out in words. A failure or an abort stops the
// sequencer with the failing state and a cause in the status, and publishes nothing more.
module kakrx_sequencer
  import kakrx_logic_package::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        start,
  input  logic        abort,

  // limits and counts, in words
  input  logic [19:0] settle_limit,
  input  logic [19:0] calibration_limit,
  input  logic [19:0] adaptation_limit,
  input  logic [19:0] lock_limit,
  input  logic [7:0]  settle,
  input  logic [15:0] adaptation_words,
  input  logic [15:0] adaptation_minimum,
  input  logic [15:0] lock_words,

  input  logic [63:0] word,

  // offset SAR
  output logic        sar_start,
  output logic [1:0]  sar_slicer,
  input  logic        sar_done,
  input  logic        sar_failed,

  // error partner and LMS
  output logic        partner_start,
  input  logic        partner_done,
  input  logic        partner_found,
  output logic        lms_start,
  output logic        lms_enable,
  input  logic [15:0] lms_qualified,

  input  logic        checker_clean,

  // status
  output logic        busy,
  output logic        done,
  output logic        error,
  output logic [2:0]  state,
  output logic [2:0]  cause,

  // codes: trial codes drive the outputs in calibration and adaptation
  output logic        calibrating,
  output logic        adapting,
  output logic        load_trim_even,
  output logic        load_trim_odd,
  output logic        load_trim_error,
  output logic        load_codes
);

  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, CALIBRATE_EVEN = 3'd2, CALIBRATE_ODD = 3'd3,
                         CALIBRATE_ERROR = 3'd4, ADAPTATION = 3'd5, LOCK = 3'd6, DONE = 3'd7;
  localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_TIME_OUT = 3'd1, CAUSE_END_CODE = 3'd2,
                         CAUSE_FEW_SAMPLES = 3'd3, CAUSE_NO_PARTNER = 3'd4, CAUSE_ABORTED = 3'd5;

  typedef enum logic [1:0] {WAITING, SEARCHING, ADAPTING} step_t;

  step_t       step;
  logic        entered, searched;
  logic [19:0] timer, limit;
  logic [15:0] count;
  logic [6:0]  ones;
  logic        active, complete, fail;
  logic [2:0]  fail_cause;

  assign busy = state != IDLE && state != DONE && !error;
  assign done = state == DONE;
  assign calibrating = busy && (state == CALIBRATE_EVEN || state == CALIBRATE_ODD
                                || state == CALIBRATE_ERROR);
  assign adapting = busy && state == ADAPTATION;

  // activity: three or more ones and zeros in a word
  assign ones = ones64(word);
  assign active = ones >= 7'd3 && ones <= 7'd61;

  always_comb
    case (state)
      SETTLE:     limit = settle_limit;
      ADAPTATION: limit = adaptation_limit;
      LOCK:       limit = lock_limit;
      default:    limit = calibration_limit;
    endcase

  assign sar_start = entered && calibrating;
  assign sar_slicer = 2'(state - CALIBRATE_EVEN);
  assign lms_start = entered && adapting;
  assign lms_enable = adapting && step == ADAPTING && count < adaptation_words;

  // end of this word in the state
  always_comb begin
    complete        = 1'b0;
    fail            = 1'b0;
    fail_cause      = CAUSE_NONE;
    load_trim_even  = 1'b0;
    load_trim_odd   = 1'b0;
    load_trim_error = 1'b0;
    load_codes      = 1'b0;
    partner_start   = 1'b0;

    if (busy) begin
      case (state)
        SETTLE:
          complete = count >= 16'(settle) && active;

        CALIBRATE_EVEN, CALIBRATE_ODD, CALIBRATE_ERROR:
          if (!entered && sar_done) begin
            if (sar_failed) begin
              fail       = 1'b1;
              fail_cause = CAUSE_END_CODE;
            end else begin
              complete        = 1'b1;
              load_trim_even  = state == CALIBRATE_EVEN;
              load_trim_odd   = state == CALIBRATE_ODD;
              load_trim_error = state == CALIBRATE_ERROR;
            end
          end

        ADAPTATION:
          case (step)
            WAITING:
              partner_start = !entered && count >= 16'(settle);
            SEARCHING:
              if (searched && partner_done && !partner_found) begin
                fail       = 1'b1;
                fail_cause = CAUSE_NO_PARTNER;
              end
            default:
              if (count >= adaptation_words) begin
                if (lms_qualified < adaptation_minimum) begin
                  fail       = 1'b1;
                  fail_cause = CAUSE_FEW_SAMPLES;
                end else begin
                  complete   = 1'b1;
                  load_codes = 1'b1;
                end
              end
          endcase

        LOCK:
          complete = checker_clean && count + 16'd1 >= lock_words;

        default: ;
      endcase

      // time-out at the limit-th word in the state
      if (!complete && !fail && 21'(timer) + 21'd1 >= 21'(limit)) begin
        fail       = 1'b1;
        fail_cause = CAUSE_TIME_OUT;
      end

      // abort publishes nothing
      if (abort) begin
        complete        = 1'b0;
        fail            = 1'b1;
        fail_cause      = CAUSE_ABORTED;
        load_trim_even  = 1'b0;
        load_trim_odd   = 1'b0;
        load_trim_error = 1'b0;
        load_codes      = 1'b0;
        partner_start   = 1'b0;
      end
    end
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state    <= IDLE;
      error    <= 1'b0;
      cause    <= CAUSE_NONE;
      step     <= WAITING;
      entered  <= 1'b0;
      searched <= 1'b0;
      timer    <= '0;
      count    <= '0;
    end else begin
      entered  <= 1'b0;
      searched <= partner_start || (searched && step == SEARCHING);

      if (!busy) begin
        if (start) begin
          state   <= SETTLE;
          error   <= 1'b0;
          cause   <= CAUSE_NONE;
          entered <= 1'b1;
          step    <= WAITING;
          timer   <= '0;
          count   <= '0;
        end
      end else if (fail) begin
        error <= 1'b1;
        cause <= fail_cause;
      end else if (complete) begin
        state   <= state + 3'd1;
        entered <= 1'b1;
        step    <= WAITING;
        timer   <= '0;
        count   <= '0;
      end else begin
        timer <= timer + 20'd1;

        // words in the present step
        case (state)
          SETTLE:
            if (count < 16'(settle)) count <= count + 16'd1;
          ADAPTATION:
            if (partner_start) begin
              step  <= SEARCHING;
              count <= '0;
            end else if (step == SEARCHING) begin
              if (searched && partner_done) step <= ADAPTING;
            end else begin
              count <= count + 16'd1;
            end
          LOCK:
            count <= checker_clean ? count + 16'd1 : '0;
          default: ;
        endcase
      end
    end

endmodule
