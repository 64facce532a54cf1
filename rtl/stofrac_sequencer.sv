`timescale 1ps/1ps

module stofrac_sequencer #(
  parameter int unsigned TRIM_K = 1716
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        start,
  input  logic        auto_recal,
  input  logic        test_mode,
  input  logic        short_gate,
  input  logic [4:0]  n_int,
  input  logic [19:0] frac,
  input  logic        frac_en,
  input  logic        divider_loaded,
  input  logic [4:0]  loaded_n_int,
  input  logic [19:0] loaded_frac,
  input  logic        loaded_frac_en,
  input  logic        band_ovr,
  input  logic [3:0]  band_override,
  input  logic        trim_ovr,
  input  logic [3:0]  trim_override,
  input  logic        override_changed,

  output logic        gate,
  input  logic [15:0] count,
  input  logic        count_fresh,
  output logic        detect,
  input  logic        locked,
  input  logic        lol,

  output logic        en,
  output logic        cal,
  output logic        pre,
  output logic [2:0]  sel,
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic [3:0]  state,
  output logic        cal_done,
  output logic        cal_fail,
  output logic        cal_fail_event,
  output logic        lock_fail_event,
  output logic [15:0] monitor_count,
  output logic        monitor_valid,
  output logic        monitor_short
);

  localparam logic [3:0] IDLE   = 4'd0;
  localparam logic [3:0] RESET  = 4'd1;
  localparam logic [3:0] BAND   = 4'd2;
  localparam logic [3:0] FIFTH  = 4'd3;
  localparam logic [3:0] EDGE   = 4'd4;
  localparam logic [3:0] GAIN_A = 4'd5;
  localparam logic [3:0] GAIN_B = 4'd6;
  localparam logic [3:0] CLOSE  = 4'd7;
  localparam logic [3:0] SETTLE = 4'd8;
  localparam logic [3:0] DETECT = 4'd9;

  localparam logic [2:0] SEL_MID  = 3'd0;
  localparam logic [2:0] SEL_A    = 3'd1;
  localparam logic [2:0] SEL_B    = 3'd2;
  localparam logic [2:0] SEL_LOW  = 3'd3;
  localparam logic [2:0] SEL_HIGH = 3'd4;

  // Every step is an 8-cycle hand-back of the previous count with the old
  // codes, the new codes for 8 cycles of settling, then the gate.
  localparam logic [9:0]  RESET_LAST  = 10'd71;
  localparam logic [9:0]  HANDBACK    = 10'd7;
  localparam logic [9:0]  GATE_FIRST  = 10'd16;
  localparam logic [9:0]  SEARCH_LAST = 10'd271;
  localparam logic [9:0]  GAIN_LAST   = 10'd527;
  localparam logic [9:0]  TRIM_READY  = 10'd12;
  localparam logic [9:0]  CLOSE_LAST  = 10'd15;
  localparam logic [9:0]  SETTLE_LAST = 10'd374;
  localparam logic [12:0] TEST_LAST   = 13'd4111;
  localparam logic [12:0] SHORT_LAST  = 13'd271;

  // lock windows allowed from the start of DETECT; the model carries the same count
  localparam int unsigned LOCK_TIMEOUT_WINDOWS = 8;
  localparam logic [9:0]  TIMEOUT_CHECK = 10'(64 * LOCK_TIMEOUT_WINDOWS);
  localparam logic [9:0]  TIMEOUT_DONE  = TIMEOUT_CHECK + 10'd1;

  logic [9:0]  timer, timer_d;
  logic [3:0]  state_d;
  logic [3:0]  step_bit, step_bit_d;
  logic [3:0]  found, found_d;
  logic [15:0] count_low, count_low_d;
  logic [15:0] count_high, count_high_d;
  logic        has_high, has_high_d;
  logic [15:0] count_a, count_a_d;
  logic [8:0]  target, target_d;
  logic [4:0]  cal_n_int, cal_n_int_d;
  logic [19:0] cal_frac, cal_frac_d;
  logic        cal_frac_en, cal_frac_en_d;
  logic [3:0]  band_seq, band_seq_d;
  logic [3:0]  trim_seq, trim_seq_d;
  logic        en_d, cal_d, pre_d, gate_d;
  logic [2:0]  sel_d;
  logic        cal_done_d, cal_fail_d;
  logic        overridden, overridden_d;
  logic        recal_used, recal_used_d;
  logic [12:0] test_timer, test_timer_d;
  logic        test_pending, test_pending_d;
  logic        test_short, test_short_d;
  logic        pending_short, pending_short_d;
  logic [12:0] test_last;
  logic [15:0] monitor_count_d;
  logic        monitor_valid_d, monitor_short_d;

  logic        trim_start;
  logic [15:0] trim_delta;
  logic [3:0]  trim_code;

  logic        stepping, handback, restart, retune, test_run;
  logic        calibrating, fresh_start, timeout, recal;
  logic [15:0] value;
  logic [3:0]  found_step, nearer;
  logic [15:0] low_step, high_step;
  logic        high_step_valid;
  logic signed [17:0] gap_high, gap_low, delta;
  logic [4:0]  frac_round;

  assign stepping = state == BAND || state == FIFTH || state == EDGE ||
                    state == GAIN_A || state == GAIN_B;
  assign handback = state == RESET ? timer == RESET_LAST : stepping && timer == HANDBACK;
  assign value    = count_fresh ? count : 16'd0;
  assign detect   = state == DETECT;

  // A word that is already stale when it loads is left to the next load, so
  // writes made while the divider was stopped cause no restart.
  assign retune  = divider_loaded &&
                   loaded_n_int == n_int && loaded_frac == frac && loaded_frac_en == frac_en &&
                   (loaded_n_int != cal_n_int || loaded_frac != cal_frac ||
                    loaded_frac_en != cal_frac_en);
  assign calibrating = state != IDLE && state != SETTLE && state != DETECT;
  assign fresh_start = start || state == IDLE || (retune && state != IDLE);

  // A lock failure is calibrated again at most once for each start or new
  // divider word, and never after cal_fail or an override, so a part that
  // can't reach N is left flagged instead of searching forever.
  assign timeout = state == DETECT && timer == TIMEOUT_CHECK && !(locked && !cal_fail);
  assign recal   = timeout && auto_recal && !cal_fail && !overridden && !band_ovr && !trim_ovr &&
                   !recal_used;

  assign restart = fresh_start || (lol && auto_recal && state == DETECT) ||
                   (override_changed && calibrating) || recal;

  assign cal_fail_event  = cal_fail_d && !cal_fail;
  assign lock_fail_event = enable && timeout;

  // frac counts in sixteenths, rounded
  assign frac_round = 5'((21'(frac) + 21'h08000) >> 16);

  // band search step and the nearer of the last two bands
  always_comb begin
    found_step      = found;
    low_step        = count_low;
    high_step       = count_high;
    high_step_valid = has_high;
    if (state == BAND) begin
      if (value > 16'(target)) begin
        found_step = found | step_bit;
        low_step   = value;
      end else begin
        high_step       = value;
        high_step_valid = 1'b1;
      end
    end else if (state == FIFTH) begin
      low_step = value;
    end

    gap_high = $signed({2'b00, 16'(target)}) - $signed({2'b00, high_step});
    gap_low  = $signed({2'b00, low_step}) - $signed({2'b00, 16'(target)});
    nearer   = (high_step_valid && gap_high < gap_low) ? found_step + 4'd1 : found_step;
  end

  assign delta      = $signed({2'b00, count_a}) - $signed({2'b00, value});
  assign trim_start = handback && state == GAIN_B;
  assign trim_delta = delta > 18'sd0 ? delta[15:0] : 16'd0;

  stofrac_trim #(.TRIM_K(TRIM_K)) trim_search (
    .clk(clk), .rst_n(rst_n), .start(trim_start),
    .target(target), .delta(trim_delta), .code(trim_code)
  );

  always_comb begin
    state_d       = state;
    timer_d       = timer + 10'd1;
    step_bit_d    = step_bit;
    found_d       = found;
    count_low_d   = count_low;
    count_high_d  = count_high;
    has_high_d    = has_high;
    count_a_d     = count_a;
    target_d      = target;
    cal_n_int_d   = cal_n_int;
    cal_frac_d    = cal_frac;
    cal_frac_en_d = cal_frac_en;
    band_seq_d    = band_seq;
    trim_seq_d    = trim_seq;
    en_d          = en;
    cal_d         = cal;
    pre_d         = pre;
    sel_d         = sel;
    cal_done_d    = cal_done;
    cal_fail_d    = cal_fail;
    overridden_d  = overridden || band_ovr || trim_ovr;
    recal_used_d  = recal_used;

    if (!enable) begin
      state_d    = IDLE;
      timer_d    = 10'd0;
      band_seq_d = 4'd0;
      trim_seq_d = 4'd7;
      en_d       = 1'b0;
      cal_d      = 1'b1;
      pre_d      = 1'b0;
      sel_d      = SEL_MID;
      cal_done_d = 1'b0;
      cal_fail_d = 1'b0;

    end else if (restart) begin
      state_d       = RESET;
      timer_d       = 10'd0;
      step_bit_d    = 4'd0;
      found_d       = 4'd0;
      count_low_d   = 16'd0;
      count_high_d  = 16'd0;
      has_high_d    = 1'b0;
      count_a_d     = 16'd0;
      cal_n_int_d   = n_int;
      cal_frac_d    = frac;
      cal_frac_en_d = frac_en;
      target_d      = {n_int, 4'd0} + (frac_en ? 9'(frac_round) : 9'd0);
      band_seq_d    = 4'd0;
      trim_seq_d    = 4'd7;
      en_d          = 1'b1;
      cal_d         = 1'b1;
      pre_d         = 1'b1;
      sel_d         = SEL_MID;
      cal_done_d    = 1'b0;
      cal_fail_d    = 1'b0;
      overridden_d  = band_ovr || trim_ovr;
      recal_used_d  = !fresh_start && (recal || recal_used);

    end else if (handback) begin
      timer_d = 10'd8;
      if (state != RESET && value == 16'd0)
        cal_fail_d = 1'b1;

      case (state)
        RESET: begin
          state_d    = BAND;
          step_bit_d = 4'd8;
          band_seq_d = 4'd8;
        end

        BAND: begin
          found_d      = found_step;
          count_low_d  = low_step;
          count_high_d = high_step;
          has_high_d   = high_step_valid;
          if (step_bit != 4'd1) begin
            step_bit_d = step_bit >> 1;
            band_seq_d = found_step | (step_bit >> 1);
          end else if (found_step == 4'd0) begin
            state_d    = FIFTH;
            band_seq_d = 4'd0;
          end else if (found_step == 4'd15) begin
            state_d    = EDGE;
            band_seq_d = 4'd15;
            sel_d      = SEL_HIGH;
          end else begin
            state_d    = GAIN_A;
            band_seq_d = nearer;
            sel_d      = SEL_A;
          end
        end

        FIFTH: begin
          count_low_d = low_step;
          if (value < 16'(target)) begin
            state_d    = EDGE;
            band_seq_d = 4'd0;
            sel_d      = SEL_LOW;
          end else begin
            state_d    = GAIN_A;
            band_seq_d = nearer;
            sel_d      = SEL_A;
          end
        end

        EDGE: begin
          if ((band_seq == 4'd0 && value < 16'(target)) ||
              (band_seq == 4'd15 && value > 16'(target)))
            cal_fail_d = 1'b1;
          state_d = GAIN_A;
          sel_d   = SEL_A;
        end

        GAIN_A: begin
          count_a_d = value;
          state_d   = GAIN_B;
          sel_d     = SEL_B;
        end

        default: begin
          if (delta <= 18'sd0)
            cal_fail_d = 1'b1;
          state_d = CLOSE;
          sel_d   = SEL_MID;
        end
      endcase

    end else if (stepping) begin
      if (timer == ((state == GAIN_A || state == GAIN_B) ? GAIN_LAST : SEARCH_LAST))
        timer_d = 10'd0;

    end else if (state == CLOSE) begin
      if (timer == TRIM_READY)
        trim_seq_d = cal_fail ? 4'd7 : trim_code;
      if (timer == CLOSE_LAST) begin
        state_d    = SETTLE;
        timer_d    = 10'd0;
        cal_d      = 1'b0;
        pre_d      = 1'b0;
        cal_done_d = 1'b1;
      end

    end else if (state == SETTLE) begin
      if (timer == SETTLE_LAST) begin
        state_d = DETECT;
        timer_d = 10'd0;
      end

    end else if (state == DETECT) begin
      // the count stops at lock or once the timeout has been judged
      if ((locked && !cal_fail) || timer == TIMEOUT_DONE)
        timer_d = TIMEOUT_DONE;
    end
  end

  // test counts run while no calibration needs the monitor
  assign test_run = test_mode && (state_d == IDLE || state_d == SETTLE || state_d == DETECT);

  // The gate length is taken as each count starts and travels with the
  // count, so a change of short_gate never mislabels a count in flight.
  assign test_last = test_short ? SHORT_LAST : TEST_LAST;

  always_comb begin
    test_timer_d    = 13'd0;
    test_pending_d  = 1'b0;
    pending_short_d = pending_short;
    monitor_count_d = monitor_count;
    monitor_valid_d = monitor_valid && test_mode;
    monitor_short_d = monitor_short;
    if (test_run) begin
      test_timer_d   = test_timer == test_last ? 13'd0 : test_timer + 13'd1;
      test_pending_d = test_pending || test_timer == test_last;
      if (test_timer == test_last)
        pending_short_d = test_short;
      if (test_pending && test_timer == 13'(HANDBACK)) begin
        monitor_count_d = value;
        monitor_valid_d = 1'b1;
        monitor_short_d = pending_short;
        test_pending_d  = 1'b0;
      end
    end
    test_short_d = test_timer == 13'd0 ? short_gate : test_short;
  end

  assign gate_d = ((state_d == BAND || state_d == FIFTH || state_d == EDGE ||
                    state_d == GAIN_A || state_d == GAIN_B) && timer_d >= GATE_FIRST) ||
                  (test_run && test_timer_d >= 13'(GATE_FIRST));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= 10'd0;
      step_bit      <= 4'd0;
      found         <= 4'd0;
      count_low     <= 16'd0;
      count_high    <= 16'd0;
      has_high      <= 1'b0;
      count_a       <= 16'd0;
      target        <= 9'd0;
      cal_n_int     <= 5'd0;
      cal_frac      <= 20'd0;
      cal_frac_en   <= 1'b0;
      band_seq      <= 4'd0;
      trim_seq      <= 4'd7;
      band          <= 4'd0;
      trim          <= 4'd7;
      en            <= 1'b0;
      cal           <= 1'b1;
      pre           <= 1'b0;
      sel           <= SEL_MID;
      gate          <= 1'b0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      overridden    <= 1'b0;
      recal_used    <= 1'b0;
      test_timer    <= 13'd0;
      test_pending  <= 1'b0;
      test_short    <= 1'b0;
      pending_short <= 1'b0;
      monitor_count <= 16'd0;
      monitor_valid <= 1'b0;
      monitor_short <= 1'b0;
    end else begin
      state         <= state_d;
      timer         <= timer_d;
      step_bit      <= step_bit_d;
      found         <= found_d;
      count_low     <= count_low_d;
      count_high    <= count_high_d;
      has_high      <= has_high_d;
      count_a       <= count_a_d;
      target        <= target_d;
      cal_n_int     <= cal_n_int_d;
      cal_frac      <= cal_frac_d;
      cal_frac_en   <= cal_frac_en_d;
      band_seq      <= band_seq_d;
      trim_seq      <= trim_seq_d;
      band          <= band_ovr ? band_override : band_seq_d;
      trim          <= trim_ovr ? trim_override : trim_seq_d;
      en            <= en_d;
      cal           <= cal_d;
      pre           <= pre_d;
      sel           <= sel_d;
      gate          <= gate_d;
      cal_done      <= cal_done_d;
      cal_fail      <= cal_fail_d;
      overridden    <= overridden_d;
      recal_used    <= recal_used_d;
      test_timer    <= test_timer_d;
      test_pending  <= test_pending_d;
      test_short    <= test_short_d;
      pending_short <= pending_short_d;
      monitor_count <= monitor_count_d;
      monitor_valid <= monitor_valid_d;
      monitor_short <= monitor_short_d;
    end
  end

endmodule
