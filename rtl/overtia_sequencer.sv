`timescale 1ns / 1ps

module overtia_sequencer
  import overtia_pkg::*;
#(
  parameter int unsigned Lanes = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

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
  output logic                  code_even_we_o,
  output logic [Lanes*6-1:0]    code_even_o,
  output logic                  code_odd_we_o,
  output logic [Lanes*6-1:0]    code_odd_o,
  output logic                  code_clock_we_o,
  output logic [5:0]            code_clock_o,
  output logic                  deskew_we_o,
  output logic [Lanes*7-1:0]    deskew_o,

  // receive lanes
  input  logic                  clock_static_i,
  input  logic [Lanes*16-1:0]   raw_i,
  input  logic [Lanes*16-1:0]   word_i,
  input  logic [Lanes*5-1:0]    word_errors_i,
  input  logic [Lanes-1:0]      locked_i,
  input  logic [Lanes-1:0]      marker_found_i,
  input  logic [Lanes*4-1:0]    marker_slip_i,
  output logic                  lock_o,
  output logic                  run_o,
  output logic [Lanes*4-1:0]    slip_o,
  output logic [Lanes-1:0]      read_offset_o,
  output logic                  count_errors_o,
  output logic                  clear_errors_o,
  output logic                  rx_valid_o,

  // transmit
  output source_e               source_o,
  output logic                  prbs31_o,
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
    SeqDeskewEnd,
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

  localparam int unsigned ClockDecide = DiscardWords + ClockSamples;
  localparam int unsigned SlicerDecide = DiscardWords + SampleWords + 1;
  localparam int unsigned SweepDecide = DiscardWords + SweepWords;
  localparam int unsigned SearchRounds = CodeWidth + 1;
  localparam int unsigned StopWords = 8;
  localparam int unsigned HoldWords = 2;
  localparam int unsigned OffWords = 2;
  localparam int unsigned DividerWords = 2;
  localparam int unsigned PatternWords = 32;
  localparam int unsigned HistoryLength = 32;

  function automatic step_e step_of(seq_state_e state);
    unique case (state)
      SeqBias:                                               return StepBias;
      SeqDcPoint:                                            return StepDcPoint;
      SeqClockRef:                                           return StepClockRef;
      SeqClockLow, SeqDividers, SeqClockRun, SeqSlicer:      return StepSlicer;
      SeqPattern, SeqDeskew, SeqDeskewEnd:                   return StepDeskew;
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

  // centre of the oldest kept run at least three quarters as wide as the widest, which sits in slot 0
  function automatic logic [6:0] eye_centre(logic [7*KeptRuns-1:0] start, logic [7*KeptRuns-1:0] length);
    logic [6:0] first, width;
    first = start[6:0];
    width = length[6:0];
    for (int unsigned k = 1; k < KeptRuns; k++) begin
      if ({2'b00, length[7*k +: 7], 2'b00} >= 11'(length[6:0]) * 11'd3) begin
        first = start[7*k +: 7];
        width = length[7*k +: 7];
      end
    end
    return first + ((width - 7'd1) >> 1);
  endfunction

  // state
  seq_state_e                   state_q, state_d;
  step_e                        step_q;
  logic [15:0]                  count_q, count_d;
  logic [14:0]                  step_count_q, step_count_d;
  logic [2:0]                   round_q, round_d;
  logic [6:0]                   clock_ones_q, clock_ones_d;
  logic [Lanes-1:0][6:0]        even_ones_q, even_ones_d;
  logic [Lanes-1:0][6:0]        odd_ones_q, odd_ones_d;
  logic [6:0]                   sweep_q, sweep_d;
  logic [Lanes-1:0]             lane_error_q, lane_error_d;
  logic [Lanes-1:0]             seen_error_q, seen_error_d;
  logic [Lanes-1:0][6:0]        run_start_q, run_start_d;
  logic [Lanes-1:0][7:0]        run_length_q, run_length_d;
  logic [Lanes-1:0][7*KeptRuns-1:0] kept_start_q, kept_start_d;
  logic [Lanes-1:0][7*KeptRuns-1:0] kept_length_q, kept_length_d;
  logic [Lanes-1:0]             slip_found_q, slip_found_d;
  logic [Lanes-1:0][2:0]        slip_matches_q, slip_matches_d;
  logic [Lanes*4-1:0]           slip_q, slip_d;
  logic [Lanes-1:0]             read_offset_q, read_offset_d;
  logic [4:0]                   latency_q, latency_d;
  logic [5:0]                   word_count_q;
  logic [HistoryLength-1:0]     valid_history_q;
  logic                         rx_valid_q;
  logic [1:0]                   pattern_q;
  logic [5:0]                   pattern_age_q, pattern_age_d;

  // outputs held in registers
  source_e                      source_q, source_d;
  logic                         tx_mid_q, tx_mid_d;
  logic                         tx_oe_q, tx_oe_d;
  logic                         clock_mid_q, clock_mid_d;
  logic                         clock_oe_q, clock_oe_d;
  logic                         stby_q, stby_d;
  logic                         hold_q, hold_d;
  logic                         rx_reset_nq, rx_reset_nd;
  logic                         run_q, run_d;
  logic                         lock_q, lock_d;
  logic                         done_q, done_d;
  logic                         failed_q, failed_d;
  reason_e                      reason_q, reason_d;
  step_e                        fail_step_q, fail_step_d;
  slicer_e                      fail_slicer_q, fail_slicer_d;
  logic [4:0]                   fail_lane_q, fail_lane_d;

  // per-lane views of the receive words
  // These are continuous assignments rather than loops in the state machine, because Icarus runs a
  // large always_comb again on every input change and the bench spends its time there.
  logic [Lanes-1:0]             even_decision_q, odd_decision_q, marker_ok, word_error;
  logic [Lanes-1:0][3:0]        even_word_ones, odd_word_ones;
  logic [Lanes-1:0][5:0]        lane_latency;
  logic [Lanes-1:0]             lane_later, lane_early, lane_bad, lane_mismatch;

  for (genvar i = 0; i < Lanes; i++) begin : g_lane
    assign even_word_ones[i] = 4'($countones(raw_i[16*i +: 16] & 16'h5555));
    assign odd_word_ones[i]  = 4'($countones(raw_i[16*i +: 16] & 16'haaaa));
    assign word_error[i]     = |word_errors_i[5*i +: 5];
    assign marker_ok[i]      = (word_i[16*i +: 16] & 16'h81ff) == 16'h00ff;
    assign lane_latency[i]   = word_count_q - word_i[16*i+9 +: 6] - 6'd1;
    assign lane_later[i]     = lane_latency[i] == lane_latency[0] + 6'd1;
  end

  // A lane one word clock ahead of the others reads one FIFO entry further back. The group latency
  // is lane 0's, or one more when any lane is a word behind it, so no comparison chain runs over
  // all lanes.
  logic [5:0] group_latency;

  assign group_latency = lane_latency[0] + 6'(|lane_later);

  for (genvar i = 0; i < Lanes; i++) begin : g_offset
    assign lane_early[i]    = lane_latency[i] == group_latency - 6'd1;
    assign lane_bad[i]      = !marker_ok[i] || !(lane_early[i] || lane_latency[i] == group_latency);
    assign lane_mismatch[i] = lane_latency[i] != 6'(latency_q);
  end

  // registered, to keep the majority and marker arithmetic out of the state machine's timing path
  logic [Lanes-1:0] lane_early_q, lane_bad_q, lane_wrong_q;
  logic [5:0]       group_latency_q;

  step_e       step_d, step_last_q;
  int unsigned step_timeout;

  assign step_d       = step_of(state_d);
  assign step_timeout = timeout_of(step_q);

  // training starts from reset as well as on request
  logic start_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q <= 1'b1;
    end else begin
      start_q <= 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      even_decision_q <= '0;
      odd_decision_q  <= '0;
      lane_early_q    <= '0;
      lane_bad_q      <= '0;
      lane_wrong_q    <= '0;
      group_latency_q <= '0;
    end else begin
      for (int unsigned i = 0; i < Lanes; i++) begin
        even_decision_q[i] <= even_ones_q[i] > 7'(SampleWords * 4);
        odd_decision_q[i]  <= odd_ones_q[i] > 7'(SampleWords * 4);
      end
      lane_early_q    <= lane_early;
      lane_bad_q      <= lane_bad;
      lane_wrong_q    <= ~marker_ok | lane_mismatch;
      group_latency_q <= group_latency;
    end
  end

  logic train;

  assign train = train_i || start_q;

  // next state
  logic       fail;
  reason_e    fail_reason;
  slicer_e    fail_slicer;
  logic [4:0] fail_lane;
  logic       decision;

  always_comb begin
    state_d        = state_q;
    count_d        = count_q + 16'd1;
    round_d        = round_q;
    clock_ones_d   = clock_ones_q;
    even_ones_d    = even_ones_q;
    odd_ones_d     = odd_ones_q;
    sweep_d        = sweep_q;
    lane_error_d   = lane_error_q;
    seen_error_d   = seen_error_q;
    run_start_d    = run_start_q;
    run_length_d   = run_length_q;
    kept_start_d   = kept_start_q;
    kept_length_d  = kept_length_q;
    slip_found_d   = slip_found_q;
    slip_matches_d = slip_matches_q;
    slip_d         = slip_q;
    read_offset_d  = read_offset_q;
    latency_d      = latency_q;
    source_d       = source_q;
    tx_mid_d       = tx_mid_q;
    tx_oe_d        = tx_oe_q;
    clock_mid_d    = clock_mid_q;
    clock_oe_d     = clock_oe_q;
    stby_d         = stby_q;
    hold_d         = hold_q;
    rx_reset_nd    = rx_reset_nq;
    run_d          = run_q;
    lock_d         = lock_q;
    done_d         = done_q;
    failed_d       = failed_q;
    reason_d       = reason_q;
    fail_step_d    = fail_step_q;
    fail_slicer_d  = fail_slicer_q;
    fail_lane_d    = fail_lane_q;

    code_even_we_o  = 1'b0;
    code_even_o     = code_even_i;
    code_odd_we_o   = 1'b0;
    code_odd_o      = code_odd_i;
    code_clock_we_o = 1'b0;
    code_clock_o    = code_clock_i;
    deskew_we_o     = 1'b0;
    deskew_o        = {Lanes{sweep_q}};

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
          even_ones_d    = '0;
          odd_ones_d     = '0;
          code_even_we_o = 1'b1;
          code_even_o    = {Lanes{6'b100000}};
          code_odd_we_o  = 1'b1;
          code_odd_o     = {Lanes{6'b100000}};
        end
      end

      // step 3: every slicer code searched at once
      SeqSlicer: begin
        if (count_q >= 16'(DiscardWords) && count_q < 16'(DiscardWords + SampleWords)) begin
          for (int unsigned i = 0; i < Lanes; i++) begin
            even_ones_d[i] = even_ones_q[i] + 7'(even_word_ones[i]);
            odd_ones_d[i]  = odd_ones_q[i] + 7'(odd_word_ones[i]);
          end
        end
        if (count_q == 16'(SlicerDecide)) begin
          count_d     = '0;
          even_ones_d = '0;
          odd_ones_d  = '0;
          if (round_q == 3'(SearchRounds - 1)) begin
            for (int i = Lanes - 1; i >= 0; i--) begin
              if (out_of_range(code_odd_i[6*i +: 6], odd_decision_q[i])) begin
                fail        = 1'b1;
                fail_slicer = SlicerOdd;
                fail_lane   = 5'(i);
              end
              if (out_of_range(code_even_i[6*i +: 6], even_decision_q[i])) begin
                fail        = 1'b1;
                fail_slicer = SlicerEven;
                fail_lane   = 5'(i);
              end
            end
            fail_reason = ReasonRange;
            if (!fail) begin
              tx_mid_d     = 1'b0;
              source_d     = SourcePrbs;
              state_d      = SeqPattern;
              sweep_d      = '0;
              deskew_we_o  = 1'b1;
              deskew_o     = '0;
              lane_error_d = '0;
              seen_error_d = '0;
              run_length_d  = '0;
              kept_length_d = '0;
            end
          end else begin
            code_even_we_o = 1'b1;
            code_odd_we_o  = 1'b1;
            for (int unsigned i = 0; i < Lanes; i++) begin
              code_even_o[6*i +: 6] = search_next(code_even_i[6*i +: 6], even_decision_q[i], round_q);
              code_odd_o[6*i +: 6]  = search_next(code_odd_i[6*i +: 6], odd_decision_q[i], round_q);
            end
            round_d = round_q + 3'd1;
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

      // step 4: deskew sweep, error-free runs with errors at both ends
      SeqDeskew: begin
        if (count_q >= 16'(DiscardWords) && count_q < 16'(SweepDecide)) begin
          lane_error_d = lane_error_q | word_error;
        end
        if (count_q == 16'(SweepDecide)) begin
          count_d      = '0;
          lane_error_d = '0;
          for (int unsigned i = 0; i < Lanes; i++) begin
            // A run wider than every run before it is shifted in at slot 0, so slot 0 holds the widest.
            // The first run at least three quarters as wide as the widest is always such a run, and it is
            // lost only when more than KeptRuns of them lie within a quarter of the widest.
            if (lane_error_q[i]) begin
              if (seen_error_q[i] && run_length_q[i] > 8'(7'(kept_length_q[i]))) begin
                kept_start_d[i]  = (kept_start_q[i] << 7) | (7*KeptRuns)'(run_start_q[i]);
                kept_length_d[i] = (kept_length_q[i] << 7) | (7*KeptRuns)'(7'(run_length_q[i]));
              end
              seen_error_d[i] = 1'b1;
              run_length_d[i] = '0;
            end else begin
              if (run_length_q[i] == '0) begin
                run_start_d[i] = sweep_q;
              end
              run_length_d[i] = run_length_q[i] + 8'd1;
            end
          end
          if (sweep_q == 7'd127) begin
            state_d = SeqDeskewEnd;
          end else begin
            sweep_d     = sweep_q + 7'd1;
            deskew_we_o = 1'b1;
            deskew_o    = {Lanes{sweep_q + 7'd1}};
          end
        end
      end

      SeqDeskewEnd: begin
        for (int i = Lanes - 1; i >= 0; i--) begin
          if (7'(kept_length_q[i]) < 7'(MinEyeCodes)) begin
            fail      = 1'b1;
            fail_lane = 5'(i);
          end
        end
        fail_reason = ReasonNoEye;
        if (!fail) begin
          deskew_we_o = 1'b1;
          for (int unsigned i = 0; i < Lanes; i++) begin
            deskew_o[7*i +: 7] = eye_centre(kept_start_q[i], kept_length_q[i]);
          end
          source_d       = SourceMarker;
          state_d        = SeqAlignSlip;
          count_d        = '0;
          slip_found_d   = '0;
          slip_matches_d = '0;
        end
      end

      // step 5: bit slip from the marker
      SeqAlignSlip: begin
        if (count_q >= 16'(DiscardWords)) begin
          for (int unsigned i = 0; i < Lanes; i++) begin
            if (!slip_found_q[i]) begin
              if (!marker_found_i[i]) begin
                slip_matches_d[i] = '0;
              end else if (slip_matches_q[i] != '0 && marker_slip_i[4*i +: 4] != slip_q[4*i +: 4]) begin
                slip_matches_d[i] = 3'd1;
                slip_d[4*i +: 4]  = marker_slip_i[4*i +: 4];
              end else begin
                slip_matches_d[i] = slip_matches_q[i] + 3'd1;
                slip_d[4*i +: 4]  = marker_slip_i[4*i +: 4];
                if (slip_matches_q[i] == 3'(SlipMatches - 1)) begin
                  slip_found_d[i] = 1'b1;
                end
              end
            end
          end
          if (&slip_found_q) begin
            state_d = SeqAlignCount;
            count_d = '0;
          end
        end
      end

      // step 5: word from the marker count, read offsets to the latest lane
      SeqAlignCount: begin
        if (count_q == 16'(DiscardWords + 1)) begin
          for (int i = Lanes - 1; i >= 0; i--) begin
            if (lane_bad_q[i]) begin
              fail      = 1'b1;
              fail_lane = 5'(i);
            end
          end
          if (!fail && group_latency_q >= 6'(HistoryLength)) begin
            fail      = 1'b1;
            fail_lane = LaneNone;
          end
          fail_reason = ReasonAlign;
          if (!fail) begin
            read_offset_d = lane_early_q;
            latency_d     = 5'(group_latency_q);
            state_d       = SeqAlignVerify;
            count_d   = '0;
          end
        end
      end

      SeqAlignVerify: begin
        if (count_q > 16'(DiscardWords)) begin
          for (int i = Lanes - 1; i >= 0; i--) begin
            if (lane_wrong_q[i]) begin
              fail      = 1'b1;
              fail_lane = 5'(i);
            end
          end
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
      end else if (state_q == SeqClockRun) begin
        for (int i = Lanes - 1; i >= 0; i--) begin
          if (!locked_i[i]) begin
            fail_lane = 5'(i);
          end
        end
      end else if (state_q == SeqAlignSlip) begin
        for (int i = Lanes - 1; i >= 0; i--) begin
          if (!slip_found_q[i]) begin
            fail_lane = 5'(i);
          end
        end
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

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= SeqIdle;
      step_q          <= StepReset;
      step_last_q     <= StepReset;
      count_q         <= '0;
      step_count_q    <= '0;
      round_q         <= '0;
      clock_ones_q    <= '0;
      even_ones_q     <= '0;
      odd_ones_q      <= '0;
      sweep_q         <= '0;
      lane_error_q    <= '0;
      seen_error_q    <= '0;
      run_start_q     <= '0;
      run_length_q    <= '0;
      kept_start_q    <= '0;
      kept_length_q   <= '0;
      slip_found_q    <= '0;
      slip_matches_q  <= '0;
      slip_q          <= '0;
      read_offset_q   <= '0;
      latency_q       <= '0;
      word_count_q    <= '0;
      valid_history_q <= '0;
      rx_valid_q      <= 1'b0;
      pattern_q       <= '0;
      pattern_age_q   <= '0;
      source_q        <= SourceZero;
      tx_mid_q        <= 1'b0;
      tx_oe_q         <= 1'b0;
      clock_mid_q     <= 1'b0;
      clock_oe_q      <= 1'b0;
      stby_q          <= 1'b1;
      hold_q          <= 1'b1;
      rx_reset_nq     <= 1'b0;
      run_q           <= 1'b0;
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
      even_ones_q     <= even_ones_d;
      odd_ones_q      <= odd_ones_d;
      sweep_q         <= sweep_d;
      lane_error_q    <= lane_error_d;
      seen_error_q    <= seen_error_d;
      run_start_q     <= run_start_d;
      run_length_q    <= run_length_d;
      kept_start_q    <= kept_start_d;
      kept_length_q   <= kept_length_d;
      slip_found_q    <= slip_found_d;
      slip_matches_q  <= slip_matches_d;
      slip_q          <= slip_d;
      read_offset_q   <= read_offset_d;
      latency_q       <= latency_d;
      word_count_q    <= word_count_q + 6'd1;
      valid_history_q <= {valid_history_q[HistoryLength-2:0], source_q == SourceUser};
      rx_valid_q      <= latency_q != '0 && valid_history_q[latency_q - 5'd1];
      pattern_q       <= pattern_i;
      pattern_age_q   <= pattern_age_d;
      source_q        <= source_d;
      tx_mid_q        <= tx_mid_d;
      tx_oe_q         <= tx_oe_d;
      clock_mid_q     <= clock_mid_d;
      clock_oe_q      <= clock_oe_d;
      stby_q          <= stby_d;
      hold_q          <= hold_d;
      rx_reset_nq     <= rx_reset_nd;
      run_q           <= run_d;
      lock_q          <= lock_d;
      done_q          <= done_d;
      failed_q        <= failed_d;
      reason_q        <= reason_d;
      fail_step_q     <= fail_step_d;
      fail_slicer_q   <= fail_slicer_d;
      fail_lane_q     <= fail_lane_d;
    end
  end

  assign lock_o         = lock_q;
  assign run_o          = run_q;
  assign slip_o         = slip_q;
  assign read_offset_o  = read_offset_q;
  assign count_errors_o = state_q == SeqData && pattern_q != 2'(PatternUser) &&
                          pattern_age_q >= 6'(DiscardWords) + 6'(latency_q);
  assign clear_errors_o = clear_i || train;
  assign rx_valid_o     = rx_valid_q;
  assign source_o       = source_q;
  assign prbs31_o       = state_q == SeqData && pattern_q == 2'(PatternPrbs31);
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
