`timescale 1ns / 1ps

module overtia_sequencer
  import overtia_pkg::*;
#(
  parameter int unsigned Lanes = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  rst_sync_ni,

  // control
  input  logic                  train_i,
  input  logic                  sleep_i,
  input  logic [1:0]            pattern_i,
  input  logic                  clear_i,
  input  logic [11:0]           settle_i,

  // codes
  input  logic [Lanes*6-1:0]    code_even_i,
  input  logic [Lanes*6-1:0]    code_odd_i,
  input  logic [5:0]            code_clock_i,
  output logic                  search_start_o,
  output logic                  search_step_o,
  output logic [2:0]            search_round_o,
  output logic [Lanes-1:0]      even_high_o,
  output logic [Lanes-1:0]      odd_high_o,
  output logic                  code_clock_we_o,
  output logic [5:0]            code_clock_o,
  output logic                  deskew_we_o,
  output logic                  deskew_all_o,
  output logic [3:0]            deskew_lane_o,
  output logic [6:0]            deskew_o,

  // receive lanes
  input  logic                  clock_static_i,
  input  logic [Lanes*2-1:0]    majority_i,
  input  logic [Lanes*6-1:0]    marker_count_i,
  input  logic [Lanes-1:0]      word_error_i,
  input  logic [Lanes-1:0]      locked_i,
  input  logic [Lanes-1:0]      marker_found_i,
  output logic                  lock_o,
  output logic                  run_o,
  output logic [Lanes*4-1:0]    slip_o,
  output logic [Lanes-1:0]      read_offset_o,
  output logic                  count_errors_o,
  output logic                  count_samples_o,
  output logic                  clear_errors_o,
  output logic                  rx_valid_o,

  // transmit
  output logic [2:0]            source_select_o,
  output logic                  prbs31_o,
  output logic                  prbs7_o,
  output logic [5:0]            word_count_o,

  // analog controls
  output logic                  tx_mid_o,
  output logic                  tx_oe_o,
  output logic                  clock_mid_o,
  output logic                  clock_oe_o,
  output logic                  stby_o,
  output logic                  hold_o,
  output logic                  rx_reset_no,

  // status
  output step_e                 step_o,
  output logic                  busy_o,
  output logic                  done_o,
  output logic                  failed_o,
  output reason_e               reason_o,
  output step_e                 fail_step_o,
  output slicer_e               fail_slicer_o,
  output logic [4:0]            fail_lane_o,
  output logic [4:0]            latency_o
);

  typedef enum logic [4:0] {
    SeqBias,
    SeqDcPoint,
    SeqClockRef,
    SeqClockLow,
    SeqDividers,
    SeqClockRun,
    SeqSlicer,
    SeqPattern,
    SeqDeskew,
    SeqDeskewTurn,
    SeqDeskewSet,
    SeqAlignSlip,
    SeqAlignCount,
    SeqAlignVerify,
    SeqData,
    SeqDrain,
    SeqStop,
    SeqHold,
    SeqOff,
    SeqIdle,
    SeqWake,
    SeqRestart,
    SeqFailed
  } seq_state_e;

  // slicer and deskew codes reach the receiver one word clock after they are written
  localparam int unsigned CodeWords = DiscardWords + 1;
  localparam int unsigned ClockDecide = DiscardWords + ClockSamples;
  localparam int unsigned SlicerDecide = CodeWords + SlicerSamples;
  localparam int unsigned SweepDecide = CodeWords + SweepWords;
  localparam int unsigned SearchRounds = CodeWidth + 1;
  localparam int unsigned StopWords = 8;
  localparam int unsigned HoldWords = 2;
  localparam int unsigned OffWords = 2;
  localparam int unsigned DividerWords = 2;
  localparam int unsigned PatternWords = 32;
  localparam int unsigned HistoryLength = 32;
  localparam logic [6:0]  LastCode = 7'd127;

  function automatic step_e step_of(seq_state_e state);
    unique case (state)
      SeqBias:                                               return StepBias;
      SeqDcPoint:                                            return StepDcPoint;
      SeqClockRef:                                           return StepClockRef;
      SeqClockLow, SeqDividers, SeqClockRun, SeqSlicer:      return StepSlicer;
      SeqPattern, SeqDeskew, SeqDeskewTurn, SeqDeskewSet:    return StepDeskew;
      SeqAlignSlip, SeqAlignCount, SeqAlignVerify:           return StepAlign;
      SeqData:                                               return StepData;
      SeqDrain, SeqStop, SeqHold, SeqOff:                    return StepIdleEntry;
      SeqIdle:                                               return StepIdle;
      SeqWake, SeqRestart:                                   return StepWake;
      SeqFailed:                                             return StepFailed;
      default:                                               return StepReset;
    endcase
  endfunction

  function automatic int unsigned timeout_of(step_e step);
    unique case (step)
      StepBias:      return TimeoutBias;
      StepDcPoint:   return TimeoutDcPoint;
      StepClockRef:  return TimeoutClockRef;
      StepSlicer:    return TimeoutSlicer;
      StepDeskew:    return TimeoutDeskew;
      StepAlign:     return TimeoutAlign;
      StepIdleEntry: return TimeoutIdleEntry;
      StepWake:      return TimeoutWake;
      default:       return 0;
    endcase
  endfunction

  // a slicer search that ends at either end of the code range with the decision there still
  // pointing outwards has run out of range
  function automatic logic out_of_range(logic [5:0] code, logic decision);
    return (code == 6'd0 && decision) || (code == 6'd63 && !decision);
  endfunction

  // binary search step: a decision of one means the code is too high
  function automatic logic [5:0] search_next(logic [5:0] code, logic decision, logic [2:0] round);
    logic [5:0] next;
    next = code;
    if (round < 3'(CodeWidth)) begin
      if (decision) begin
        next[3'(CodeWidth - 1) - round] = 1'b0;
      end
      if (round < 3'(CodeWidth - 1)) begin
        next[3'(CodeWidth - 2) - round] = 1'b1;
      end
    end
    return next;
  endfunction

  // lowest lane whose flag is set, LaneNone for none
  function automatic logic [4:0] lowest_lane(logic [Lanes-1:0] flags);
    logic [4:0] lane;
    lane = LaneNone;
    for (int i = Lanes - 1; i >= 0; i--) begin
      if (flags[i]) begin
        lane = 5'(i);
      end
    end
    return lane;
  endfunction

  // state
  seq_state_e            state_q, state_d;
  step_e                 step_q;
  logic [15:0]           count_q, count_d;
  logic [14:0]           step_count_q, step_count_d;
  logic [2:0]            round_q, round_d;
  logic [6:0]            clock_ones_q, clock_ones_d;
  logic [Lanes-1:0]      slip_found_q, slip_found_d;
  logic [Lanes-1:0]      slip_seen_q, slip_seen_d;
  logic [Lanes*4-1:0]    slip_q, slip_d;
  logic [Lanes-1:0]      lane_early_q, lane_early_d;
  logic [5:0]            group_latency_q, group_latency_d;
  logic [Lanes-1:0]      read_offset_q, read_offset_d;
  logic [4:0]            latency_q, latency_d;
  logic [5:0]            word_count_q;
  logic [HistoryLength-1:0] valid_history_q;
  logic                  rx_valid_q;
  logic [1:0]            pattern_q;
  logic [5:0]            pattern_age_q, pattern_age_d;

  // outputs held in registers
  source_e               source_q, source_d;
  logic [2:0]            source_select_q;
  logic                  prbs31_q, prbs7_q;
  logic                  tx_mid_q, tx_mid_d;
  logic                  tx_oe_q, tx_oe_d;
  logic                  clock_mid_q, clock_mid_d;
  logic                  clock_oe_q, clock_oe_d;
  logic                  stby_q, stby_d;
  logic                  hold_q, hold_d;
  logic                  rx_reset_nq, rx_reset_nd;
  logic                  run_q, run_d;
  logic                  lock_q, lock_d;
  logic                  done_q, done_d;
  logic                  failed_q, failed_d;
  reason_e               reason_q, reason_d;
  step_e                 fail_step_q, fail_step_d;
  slicer_e               fail_slicer_q, fail_slicer_d;
  logic [4:0]            fail_lane_q, fail_lane_d;

  // deskew sweep
  // The sweep runs over every code once and finds each lane's widest run with errors at both ends. It
  // also follows a candidate, the first run at least three quarters as wide as the widest so far. A
  // wider run that drops the candidate leaves the kept run unknown only when a run between the two
  // was passed over, and those lanes are marked uncertain. A second pass then starts at the earliest
  // dropped candidate and keeps, in each uncertain lane, the first run at least three quarters of
  // that lane's widest.
  //
  // The lanes' sweep state sits in a ring that shifts by one slot every word clock, so lane i is at
  // slot 0 when the phase counter reads i and at slot i when it reads 0. In the 16 word clocks after
  // each code, while the next code is still being discarded, every lane passes once through one shared
  // update on its way from slot 0 to slot 15. The ring carries no reset: the update at the first code
  // of a sweep writes every lane before anything reads it.
  logic [6:0]            sweep_q, sweep_d;
  logic                  second_q, second_d;
  logic                  update_q, update_d;
  logic [3:0]            phase_q;
  logic [6:0]            floor_q;
  logic [Lanes-1:0]      lane_error_q, lane_error_d;
  logic [Lanes-1:0]      decided_q, decided_d;
  logic [Lanes-1:0][6:0] open_q, widest_q, candidate_q, centre_q;
  logic [Lanes-1:0]      seen_q, skipped_q, uncertain_q;

  // shared update of the lane at slot 0
  logic [6:0] code, length, widest_next, compared, centre_next;
  logic       error, first_code, last_code, closed, qualifies, dropped;
  logic [6:0] open_new, widest_new, candidate_new, centre_new;
  logic       seen_new, skipped_new, uncertain_new;

  assign code        = sweep_q - 7'd1;
  assign first_code  = !second_q && code == '0;
  assign last_code   = !second_q && code == LastCode;
  assign error       = decided_q[phase_q];
  assign length      = first_code ? '0 : open_q[0];
  assign closed      = error && !first_code && seen_q[0] && length != '0;
  assign widest_next = closed && length > widest_q[0] ? length : widest_q[0];
  assign compared    = second_q ? length : candidate_q[0];
  assign qualifies   = {compared, 2'b00} >= 9'(widest_next) * 9'd3;
  assign centre_next = code - 7'((8'(length) + 8'd2) >> 1);
  assign dropped     = !second_q && closed && candidate_q[0] != '0 && !qualifies;

  always_comb begin
    widest_new    = first_code ? '0 : widest_q[0];
    candidate_new = first_code ? '0 : candidate_q[0];
    centre_new    = centre_q[0];
    skipped_new   = first_code ? 1'b0 : skipped_q[0];
    uncertain_new = first_code ? 1'b0 : uncertain_q[0];
    if (!second_q && closed) begin
      widest_new = widest_next;
      if (candidate_q[0] == '0) begin
        candidate_new = length;
        centre_new    = centre_next;
      end else if (qualifies) begin
        skipped_new = 1'b1;
      end else begin
        uncertain_new = uncertain_q[0] || skipped_q[0];
        candidate_new = length;
        centre_new    = centre_next;
        skipped_new   = 1'b0;
      end
    end
    if (second_q && closed && uncertain_q[0] && qualifies) begin
      centre_new    = centre_next;
      uncertain_new = 1'b0;
    end
    seen_new = (seen_q[0] && !first_code) || error;
    open_new = error ? '0 : length + 7'd1;
    if (last_code) begin
      seen_new = 1'b1;
      open_new = '0;
    end
    if (!update_q) begin
      open_new      = open_q[0];
      widest_new    = widest_q[0];
      candidate_new = candidate_q[0];
      centre_new    = centre_q[0];
      seen_new      = seen_q[0];
      skipped_new   = skipped_q[0];
      uncertain_new = uncertain_q[0];
    end
  end

  always_ff @(posedge clk_i) begin
    open_q      <= {open_new, open_q[Lanes-1:1]};
    widest_q    <= {widest_new, widest_q[Lanes-1:1]};
    candidate_q <= {candidate_new, candidate_q[Lanes-1:1]};
    centre_q    <= {centre_new, centre_q[Lanes-1:1]};
    seen_q      <= {seen_new, seen_q[Lanes-1:1]};
    skipped_q   <= {skipped_new, skipped_q[Lanes-1:1]};
    uncertain_q <= {uncertain_new, uncertain_q[Lanes-1:1]};
  end

  always_ff @(posedge clk_i) begin
    if (!rst_sync_ni) begin
      phase_q <= '0;
    end else begin
      phase_q <= phase_q + 4'd1;
    end
  end

  // the second pass starts at the earliest candidate that a lane marked uncertain dropped
  always_ff @(posedge clk_i) begin
    if (!rst_sync_ni || state_q == SeqPattern) begin
      floor_q <= LastCode;
    end else if (update_q && dropped && skipped_q[0] && centre_q[0] < floor_q) begin
      floor_q <= centre_q[0];
    end
  end

  // receive lanes
  // The alignment compares every lane's marker count with one value shared by the group, which is set
  // in turn to the count that each test needs. A lane reading word n of the transmit stream has a
  // latency of word_count - n - 1.
  logic [Lanes-1:0]      even_decision, odd_decision, count_match;
  logic [Lanes-1:0][5:0] marker_count;
  logic [5:0]            expected, latency_first;

  for (genvar i = 0; i < Lanes; i++) begin : g_lane
    assign even_decision[i] = majority_i[2*i];
    assign odd_decision[i]  = majority_i[2*i+1];
    assign marker_count[i]  = marker_count_i[6*i +: 6];
    assign count_match[i]   = marker_count[i] == expected;
  end

  assign latency_first = word_count_q - marker_count[0] - 6'd1;

  step_e       step_d, step_last_q;
  int unsigned step_timeout;

  assign step_d       = step_of(state_d);
  assign step_timeout = timeout_of(step_q);

  // training starts from reset as well as on request
  logic start_q;

  always_ff @(posedge clk_i) begin
    if (!rst_sync_ni) begin
      start_q <= 1'b1;
    end else begin
      start_q <= 1'b0;
    end
  end

  logic train;

  assign train = train_i || start_q;

  // the slip a lane tries in the next word clock of the marker search, and the word of that try
  localparam int unsigned SlipWords = 8;

  logic [3:0] slip_trial;
  logic [2:0] slip_word;

  assign slip_word  = 3'(count_q - 16'(DiscardWords));
  assign slip_trial = 4'((count_q + 16'd1 - 16'(DiscardWords)) >> $clog2(SlipWords));


  // next state
  logic       fail;
  reason_e    fail_reason;
  slicer_e    fail_slicer;
  logic [4:0] fail_lane;
  logic       decision;
  logic [Lanes-1:0] even_range, odd_range;

  for (genvar i = 0; i < Lanes; i++) begin : g_range
    assign even_range[i] = out_of_range(code_even_i[6*i +: 6], even_decision[i]);
    assign odd_range[i]  = out_of_range(code_odd_i[6*i +: 6], odd_decision[i]);
  end

  // the value every lane's marker count is compared with
  always_comb begin
    expected = word_count_q - 6'd1 - 6'(latency_q);
    if (state_q == SeqAlignCount) begin
      if (count_q == 16'(DiscardWords)) begin
        // a lane one word behind lane 0 makes the group latency one more
        expected = marker_count[0] - 6'd1;
      end else if (count_q == 16'(DiscardWords + 1)) begin
        // a lane one word ahead of the group reads one FIFO entry further back
        expected = word_count_q - group_latency_q;
      end else begin
        expected = word_count_q - 6'd1 - group_latency_q;
      end
    end
  end

  // lanes that fail the present step; the lowest is reported
  logic [Lanes-1:0] lane_flags;
  logic [4:0]       flagged_lane;

  always_comb begin
    lane_flags = '0;
    unique case (state_q)
      SeqClockRun:    lane_flags = ~locked_i;
      SeqSlicer:      lane_flags = even_range | odd_range;
      SeqDeskewTurn: begin
        for (int unsigned i = 0; i < Lanes; i++) begin
          lane_flags[i] = widest_q[i] < 7'(MinEyeCodes);
        end
      end
      SeqAlignSlip:   lane_flags = ~slip_found_q;
      SeqAlignCount:  lane_flags = ~marker_found_i | ~(count_match | lane_early_q);
      SeqAlignVerify: lane_flags = ~marker_found_i | ~count_match;
      default:        lane_flags = '0;
    endcase
  end

  assign flagged_lane = lowest_lane(lane_flags);

  always_comb begin
    state_d         = state_q;
    count_d         = count_q + 16'd1;
    round_d         = round_q;
    clock_ones_d    = clock_ones_q;
    sweep_d         = sweep_q;
    second_d        = second_q;
    update_d        = update_q && count_q != 16'(Lanes - 1);
    lane_error_d    = lane_error_q;
    decided_d       = decided_q;
    slip_found_d    = slip_found_q;
    slip_seen_d     = slip_seen_q;
    slip_d          = slip_q;
    lane_early_d    = lane_early_q;
    group_latency_d = group_latency_q;
    read_offset_d   = read_offset_q;
    latency_d       = latency_q;
    source_d        = source_q;
    tx_mid_d        = tx_mid_q;
    tx_oe_d         = tx_oe_q;
    clock_mid_d     = clock_mid_q;
    clock_oe_d      = clock_oe_q;
    stby_d          = stby_q;
    hold_d          = hold_q;
    rx_reset_nd     = rx_reset_nq;
    run_d           = run_q;
    lock_d          = lock_q;
    done_d          = done_q;
    failed_d        = failed_q;
    reason_d        = reason_q;
    fail_step_d     = fail_step_q;
    fail_slicer_d   = fail_slicer_q;
    fail_lane_d     = fail_lane_q;

    search_start_o  = 1'b0;
    search_step_o   = 1'b0;
    code_clock_we_o = 1'b0;
    code_clock_o    = code_clock_i;
    deskew_we_o     = 1'b0;
    deskew_all_o    = 1'b1;
    deskew_lane_o   = phase_q;
    deskew_o        = sweep_q;

    fail        = 1'b0;
    fail_reason = ReasonNone;
    fail_slicer = SlicerNone;
    fail_lane   = LaneNone;

    decision = clock_ones_q > 7'(ClockSamples / 2);

    unique case (state_q)
      // step 1: bias on, settle, then discard
      SeqBias: begin
        if (count_q >= 16'(settle_i) + 16'(DiscardWords)) begin
          hold_d  = 1'b0;
          state_d = SeqDcPoint;
          count_d = '0;
        end
      end

      // reserved for the front end's DC point code
      SeqDcPoint: begin
        state_d         = SeqClockRef;
        count_d         = '0;
        round_d         = '0;
        clock_ones_d    = '0;
        code_clock_we_o = 1'b1;
        code_clock_o    = 6'b100000;
      end

      // step 2: clock reference search on the static clock receiver output
      SeqClockRef: begin
        if (count_q >= 16'(DiscardWords) && count_q < 16'(ClockDecide)) begin
          clock_ones_d = clock_ones_q + 7'(clock_static_i);
        end
        if (count_q == 16'(ClockDecide)) begin
          count_d      = '0;
          clock_ones_d = '0;
          if (round_q == 3'(SearchRounds - 1)) begin
            if (out_of_range(code_clock_i, decision)) begin
              fail        = 1'b1;
              fail_reason = ReasonRange;
              fail_slicer = SlicerClock;
              fail_lane   = LaneClock;
            end else begin
              clock_mid_d = 1'b0;
              state_d     = SeqClockLow;
            end
          end else begin
            code_clock_we_o = 1'b1;
            code_clock_o    = search_next(code_clock_i, decision, round_q);
            round_d         = round_q + 3'd1;
          end
        end
      end

      // step 3: clock lane low, dividers out of reset, clock start
      SeqClockLow: begin
        if (count_q == 16'(DiscardWords - 1)) begin
          rx_reset_nd = 1'b1;
          state_d     = SeqDividers;
          count_d     = '0;
        end
      end

      SeqDividers: begin
        if (count_q == 16'(DividerWords - 1)) begin
          run_d   = 1'b1;
          lock_d  = 1'b1;
          state_d = SeqClockRun;
          count_d = '0;
        end
      end

      SeqClockRun: begin
        if (!(&locked_i)) begin
          count_d = '0;
        end else if (count_q == 16'(DiscardWords - 1)) begin
          state_d        = SeqSlicer;
          count_d        = '0;
          round_d        = '0;
          search_start_o = 1'b1;
        end
      end

      // step 3: every slicer code searched at once, one sample of each slicer a word, counted by the
      // lane's error counter
      SeqSlicer: begin
        if (count_q == 16'(SlicerDecide)) begin
          count_d     = '0;
          if (round_q == 3'(SearchRounds - 1)) begin
            fail        = lane_flags != '0;
            fail_reason = ReasonRange;
            fail_lane   = flagged_lane;
            if (even_range[flagged_lane[3:0]]) begin
              fail_slicer = SlicerEven;
            end else begin
              fail_slicer = SlicerOdd;
            end
            if (!fail) begin
              tx_mid_d     = 1'b0;
              source_d     = SourcePrbs;
              state_d      = SeqPattern;
              sweep_d      = '0;
              second_d     = 1'b0;
              deskew_we_o  = 1'b1;
              deskew_o     = '0;
              lane_error_d = '0;
            end
          end else begin
            search_step_o = 1'b1;
            round_d       = round_q + 3'd1;
          end
        end
      end

      // step 4: PRBS7 reaches every checker before the first code counts
      SeqPattern: begin
        if (count_q == 16'(PatternWords - 1)) begin
          state_d = SeqDeskew;
          count_d = '0;
        end
      end

      // step 4: deskew sweep, errors over 64 words at each code
      SeqDeskew: begin
        if (count_q >= 16'(CodeWords) && count_q < 16'(SweepDecide)) begin
          lane_error_d = lane_error_q | word_error_i;
        end
        if (second_q && count_q == 16'(Lanes) && uncertain_q == '0) begin
          state_d = SeqDeskewTurn;
        end
        if (count_q == 16'(SweepDecide)) begin
          count_d      = '0;
          lane_error_d = '0;
          decided_d    = lane_error_q;
          update_d     = 1'b1;
          sweep_d      = sweep_q + 7'd1;
          if (sweep_q == LastCode) begin
            state_d = SeqDeskewTurn;
          end else begin
            deskew_we_o = 1'b1;
            deskew_o    = sweep_q + 7'd1;
          end
        end
      end

      // after a pass, once every lane is updated and lane i sits in slot i
      SeqDeskewTurn: begin
        if (!update_q && phase_q == '0) begin
          count_d = '0;
          if (!second_q) begin
            fail        = lane_flags != '0;
            fail_reason = ReasonNoEye;
            fail_lane   = flagged_lane;
          end
          if (!fail && !second_q && uncertain_q != '0) begin
            state_d     = SeqDeskew;
            second_d    = 1'b1;
            sweep_d     = floor_q;
            deskew_we_o = 1'b1;
            deskew_o    = floor_q;
          end else if (!fail) begin
            state_d = SeqDeskewSet;
          end
        end
      end

      // each lane's centre written as the lane passes slot 0
      SeqDeskewSet: begin
        deskew_we_o  = 1'b1;
        deskew_all_o = 1'b0;
        deskew_o     = centre_q[0];
        if (count_q == 16'(Lanes - 1)) begin
          source_d     = SourceMarker;
          state_d      = SeqAlignSlip;
          count_d      = '0;
          slip_found_d = '0;
        end
      end

      // step 5: bit slip
      // Every lane not yet aligned tries slip 0 to 15 in turn, eight words each, and keeps the first
      // slip that shows the marker in four words running. The receive side takes a new slip one word
      // clock late, so the first word of each try is not looked at.
      SeqAlignSlip: begin
        if (count_q >= 16'(DiscardWords) && slip_word != '0) begin
          for (int unsigned i = 0; i < Lanes; i++) begin
            slip_seen_d[i] = (slip_seen_q[i] || slip_word == 3'd1) && marker_found_i[i];
            if (slip_word == 3'(SlipMatches) && slip_seen_d[i]) begin
              slip_found_d[i] = 1'b1;
            end
          end
          if (&slip_found_q) begin
            state_d = SeqAlignCount;
            count_d = '0;
          end
        end
        for (int unsigned i = 0; i < Lanes; i++) begin
          if (!slip_found_d[i]) begin
            slip_d[4*i +: 4] = slip_trial;
          end
        end
      end

      // step 5: word from the marker count, read offsets to the latest lane
      SeqAlignCount: begin
        if (count_q == 16'(DiscardWords)) begin
          group_latency_d = latency_first + 6'(count_match != '0);
        end
        if (count_q == 16'(DiscardWords + 1)) begin
          lane_early_d = count_match;
        end
        if (count_q == 16'(DiscardWords + 2)) begin
          fail        = lane_flags != '0 || group_latency_q >= 6'(HistoryLength);
          fail_lane   = flagged_lane;
          fail_reason = ReasonAlign;
          if (!fail) begin
            read_offset_d = lane_early_q;
            latency_d     = 5'(group_latency_q);
            state_d       = SeqAlignVerify;
            count_d       = '0;
          end
        end
      end

      SeqAlignVerify: begin
        if (count_q > 16'(DiscardWords)) begin
          fail        = lane_flags != '0;
          fail_lane   = flagged_lane;
          fail_reason = ReasonAlign;
          if (!fail && count_q == 16'(DiscardWords + SampleWords)) begin
            done_d   = 1'b1;
            source_d = SourceZero;
            state_d  = SeqData;
            count_d  = '0;
          end
        end
      end

      // data flows; the user pattern or a PRBS test pattern
      SeqData: begin
        if (pattern_i == 2'(PatternUser)) begin
          source_d = SourceUser;
        end else begin
          source_d = SourcePrbs;
        end
        if (sleep_i) begin
          source_d = SourceZero;
          state_d  = SeqDrain;
          count_d  = '0;
        end
      end

      // idle entry: filler until the receive pipeline holds no valid word
      SeqDrain: begin
        if (valid_history_q == '0 && !rx_valid_q) begin
          run_d   = 1'b0;
          state_d = SeqStop;
          count_d = '0;
        end
      end

      SeqStop: begin
        if (count_q == 16'(StopWords - 1)) begin
          hold_d  = 1'b1;
          state_d = SeqHold;
          count_d = '0;
        end
      end

      SeqHold: begin
        if (count_q == 16'(HoldWords - 1)) begin
          tx_oe_d    = 1'b0;
          clock_oe_d = 1'b0;
          state_d    = SeqOff;
          count_d    = '0;
        end
      end

      SeqOff: begin
        if (count_q == 16'(OffWords - 1)) begin
          stby_d  = 1'b1;
          state_d = SeqIdle;
          count_d = '0;
        end
      end

      SeqIdle: begin
        count_d = '0;
        if (!sleep_i) begin
          stby_d     = 1'b0;
          tx_oe_d    = 1'b1;
          clock_oe_d = 1'b1;
          state_d    = SeqWake;
        end
      end

      // wake: drivers on with the clock lane low, settle, release hold, then restart the clock
      SeqWake: begin
        if (count_q == 16'(settle_i)) begin
          hold_d = 1'b0;
        end
        if (count_q == 16'(settle_i) + 16'd1) begin
          run_d   = 1'b1;
          state_d = SeqRestart;
          count_d = '0;
        end
      end

      SeqRestart: begin
        if (count_q == 16'(ReadyDelay - 1)) begin
          state_d = SeqData;
          count_d = '0;
        end
      end

      SeqFailed: begin
        count_d = '0;
      end

      default: begin
        state_d = SeqFailed;
      end
    endcase

    // time-out of the current step
    if (!fail && step_q == step_last_q && step_timeout != 0 && 32'(step_count_q) >= step_timeout) begin
      fail        = 1'b1;
      fail_reason = ReasonTimeout;
      fail_slicer = SlicerNone;
      fail_lane   = LaneNone;
      if (step_q == StepClockRef) begin
        fail_slicer = SlicerClock;
        fail_lane   = LaneClock;
      end else if (state_q == SeqClockRun || state_q == SeqAlignSlip) begin
        fail_lane = flagged_lane;
      end
    end

    if (fail) begin
      state_d       = SeqFailed;
      failed_d      = 1'b1;
      reason_d      = fail_reason;
      fail_step_d   = step_q;
      fail_slicer_d = fail_slicer;
      fail_lane_d   = fail_lane;
      source_d      = SourceZero;
    end

    // training from any state on request
    if (train) begin
      state_d       = SeqBias;
      count_d       = '0;
      done_d        = 1'b0;
      failed_d      = 1'b0;
      reason_d      = ReasonNone;
      fail_step_d   = StepReset;
      fail_slicer_d = SlicerNone;
      fail_lane_d   = LaneNone;
      source_d      = SourceZero;
      tx_mid_d      = 1'b1;
      tx_oe_d       = 1'b1;
      clock_mid_d   = 1'b1;
      clock_oe_d    = 1'b1;
      stby_d        = 1'b0;
      hold_d        = 1'b1;
      rx_reset_nd   = 1'b0;
      run_d         = 1'b0;
      lock_d        = 1'b0;
      slip_d        = '0;
      read_offset_d = '0;
      latency_d     = '0;
      update_d      = 1'b0;
    end

    if (train || step_q != step_last_q) begin
      step_count_d = '0;
    end else if (step_count_q != '1) begin
      step_count_d = step_count_q + 15'd1;
    end else begin
      step_count_d = step_count_q;
    end

    pattern_age_d = pattern_age_q;
    if (state_q != SeqData || pattern_i != pattern_q) begin
      pattern_age_d = '0;
    end else if (pattern_age_q != '1) begin
      pattern_age_d = pattern_age_q + 6'd1;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_sync_ni) begin
      state_q         <= SeqIdle;
      step_q          <= StepReset;
      step_last_q     <= StepReset;
      count_q         <= '0;
      step_count_q    <= '0;
      round_q         <= '0;
      clock_ones_q    <= '0;
      sweep_q         <= '0;
      second_q        <= 1'b0;
      update_q        <= 1'b0;
      lane_error_q    <= '0;
      decided_q       <= '0;
      slip_found_q    <= '0;
      slip_seen_q     <= '0;
      slip_q          <= '0;
      lane_early_q    <= '0;
      group_latency_q <= '0;
      read_offset_q   <= '0;
      latency_q       <= '0;
      word_count_q    <= '0;
      valid_history_q <= '0;
      rx_valid_q      <= 1'b0;
      pattern_q       <= '0;
      pattern_age_q   <= '0;
      source_q        <= SourceZero;
      source_select_q <= '0;
      prbs31_q        <= 1'b0;
      prbs7_q         <= 1'b1;
      lock_q          <= 1'b0;
      done_q          <= 1'b0;
      failed_q        <= 1'b0;
      reason_q        <= ReasonNone;
      fail_step_q     <= StepReset;
      fail_slicer_q   <= SlicerNone;
      fail_lane_q     <= LaneNone;
    end else begin
      state_q         <= state_d;
      step_q          <= step_d;
      step_last_q     <= step_q;
      count_q         <= count_d;
      step_count_q    <= step_count_d;
      round_q         <= round_d;
      clock_ones_q    <= clock_ones_d;
      sweep_q         <= sweep_d;
      second_q        <= second_d;
      update_q        <= update_d;
      lane_error_q    <= lane_error_d;
      decided_q       <= decided_d;
      slip_found_q    <= slip_found_d;
      slip_seen_q     <= slip_seen_d;
      slip_q          <= slip_d;
      lane_early_q    <= lane_early_d;
      group_latency_q <= group_latency_d;
      read_offset_q   <= read_offset_d;
      latency_q       <= latency_d;
      word_count_q    <= word_count_q + 6'd1;
      valid_history_q <= {valid_history_q[HistoryLength-2:0], source_q == SourceUser};
      rx_valid_q      <= latency_q != '0 && valid_history_q[latency_q - 5'd1];
      pattern_q       <= pattern_i;
      pattern_age_q   <= pattern_age_d;
      source_q        <= source_d;
      source_select_q <= {source_d == SourceUser, source_d == SourceMarker, source_d == SourcePrbs};
      prbs31_q        <= state_d == SeqData && pattern_i == 2'(PatternPrbs31);
      prbs7_q         <= !(state_d == SeqData && pattern_i == 2'(PatternPrbs31));
      lock_q          <= lock_d;
      done_q          <= done_d;
      failed_q        <= failed_d;
      reason_q        <= reason_d;
      fail_step_q     <= fail_step_d;
      fail_slicer_q   <= fail_slicer_d;
      fail_lane_q     <= fail_lane_d;
    end
  end

  // analog controls
  // These take their safe levels at once in reset, with no clock. While the synchronised reset is still
  // low, training is asked for from reset, so they move to its first levels on the first clock.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tx_mid_q    <= 1'b0;
      tx_oe_q     <= 1'b0;
      clock_mid_q <= 1'b0;
      clock_oe_q  <= 1'b0;
      stby_q      <= 1'b1;
      hold_q      <= 1'b1;
      rx_reset_nq <= 1'b0;
      run_q       <= 1'b0;
    end else begin
      tx_mid_q    <= tx_mid_d;
      tx_oe_q     <= tx_oe_d;
      clock_mid_q <= clock_mid_d;
      clock_oe_q  <= clock_oe_d;
      stby_q      <= stby_d;
      hold_q      <= hold_d;
      rx_reset_nq <= rx_reset_nd;
      run_q       <= run_d;
    end
  end

  assign lock_o         = lock_q;
  assign run_o          = run_q;
  assign slip_o         = slip_q;
  assign read_offset_o  = read_offset_q;
  assign count_errors_o = state_q == SeqData && pattern_q != 2'(PatternUser) &&
                          pattern_age_q >= 6'(DiscardWords) + 6'(latency_q);
  // the error counters count slicer samples during the search and are cleared around it
  assign count_samples_o = state_q == SeqSlicer && count_q >= 16'(CodeWords) && count_q < 16'(SlicerDecide);
  assign clear_errors_o  = train || state_q == SeqPattern || (state_q == SeqSlicer ? count_q < 16'(CodeWords)
                                                                                    : clear_i);
  assign search_round_o  = round_q;
  assign even_high_o     = even_decision;
  assign odd_high_o      = odd_decision;
  assign rx_valid_o     = rx_valid_q;

  // The source and the PRBS order are also held one-hot in registers of their own, so that the words
  // they choose between are gated by independent selects.
  assign source_select_o = source_select_q;
  assign prbs31_o        = prbs31_q;
  assign prbs7_o         = prbs7_q;
  assign word_count_o   = word_count_q;
  assign tx_mid_o       = tx_mid_q;
  assign tx_oe_o        = tx_oe_q;
  assign clock_mid_o    = clock_mid_q;
  assign clock_oe_o     = clock_oe_q;
  assign stby_o         = stby_q;
  assign hold_o         = hold_q;
  assign rx_reset_no    = rx_reset_nq;
  assign step_o         = step_q;
  assign busy_o         = !done_q && !failed_q;
  assign done_o         = done_q;
  assign failed_o       = failed_q;
  assign reason_o       = reason_q;
  assign fail_step_o    = fail_step_q;
  assign fail_slicer_o  = fail_slicer_q;
  assign fail_lane_o    = fail_lane_q;
  assign latency_o      = latency_q;

endmodule
