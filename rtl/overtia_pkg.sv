`timescale 1ns / 1ps

package overtia_pkg;

  localparam int unsigned CodeWidth = 6;

  // training timing in word clocks
  localparam int unsigned DiscardWords = 8;
  localparam int unsigned SampleWords = 8;
  localparam int unsigned ClockSamples = 64;
  localparam int unsigned SlicerSamples = 64;
  localparam int unsigned SweepWords = 64;
  localparam int unsigned MinEyeCodes = 8;
  localparam int unsigned SlipMatches = 4;
  localparam int unsigned ReadyDelay = 2;

  // access codes
  localparam int unsigned AccessRw = 0;
  localparam int unsigned AccessRo = 1;
  localparam int unsigned AccessW1 = 2;

  // register fields; the testbench and the datasheet read every one, the RTL only some
  /* verilator lint_off UNUSEDPARAM */
  localparam int unsigned TrainAddr = 0, TrainOffset = 0, TrainWidth = 1, TrainCount = 1, TrainMin = 0, TrainMax = 1, TrainReset = 0, TrainAccess = AccessW1;
  localparam int unsigned SleepAddr = 0, SleepOffset = 1, SleepWidth = 1, SleepCount = 1, SleepMin = 0, SleepMax = 1, SleepReset = 0, SleepAccess = AccessRw;
  localparam int unsigned PatternAddr = 0, PatternOffset = 4, PatternWidth = 2, PatternCount = 1, PatternMin = 0, PatternMax = 2, PatternReset = 0, PatternAccess = AccessRw;
  localparam int unsigned ClearAddr = 0, ClearOffset = 8, ClearWidth = 1, ClearCount = 1, ClearMin = 0, ClearMax = 1, ClearReset = 0, ClearAccess = AccessW1;
  localparam int unsigned CurrentStepAddr = 1, CurrentStepOffset = 0, CurrentStepWidth = 4, CurrentStepCount = 1, CurrentStepMin = 0, CurrentStepMax = 15, CurrentStepReset = 0, CurrentStepAccess = AccessRo;
  localparam int unsigned BusyAddr = 1, BusyOffset = 4, BusyWidth = 1, BusyCount = 1, BusyMin = 0, BusyMax = 1, BusyReset = 1, BusyAccess = AccessRo;
  localparam int unsigned DoneAddr = 1, DoneOffset = 5, DoneWidth = 1, DoneCount = 1, DoneMin = 0, DoneMax = 1, DoneReset = 0, DoneAccess = AccessRo;
  localparam int unsigned FailedAddr = 1, FailedOffset = 6, FailedWidth = 1, FailedCount = 1, FailedMin = 0, FailedMax = 1, FailedReset = 0, FailedAccess = AccessRo;
  localparam int unsigned RefusedAddr = 1, RefusedOffset = 7, RefusedWidth = 1, RefusedCount = 1, RefusedMin = 0, RefusedMax = 1, RefusedReset = 0, RefusedAccess = AccessRo;
  localparam int unsigned ReasonAddr = 1, ReasonOffset = 8, ReasonWidth = 3, ReasonCount = 1, ReasonMin = 0, ReasonMax = 7, ReasonReset = 0, ReasonAccess = AccessRo;
  localparam int unsigned FailStepAddr = 1, FailStepOffset = 12, FailStepWidth = 4, FailStepCount = 1, FailStepMin = 0, FailStepMax = 15, FailStepReset = 0, FailStepAccess = AccessRo;
  localparam int unsigned FailSlicerAddr = 1, FailSlicerOffset = 16, FailSlicerWidth = 2, FailSlicerCount = 1, FailSlicerMin = 0, FailSlicerMax = 3, FailSlicerReset = 3, FailSlicerAccess = AccessRo;
  localparam int unsigned FailLaneAddr = 1, FailLaneOffset = 20, FailLaneWidth = 5, FailLaneCount = 1, FailLaneMin = 0, FailLaneMax = 31, FailLaneReset = 31, FailLaneAccess = AccessRo;
  localparam int unsigned SettleAddr = 2, SettleOffset = 0, SettleWidth = 16, SettleCount = 1, SettleMin = 1, SettleMax = 4095, SettleReset = 12, SettleAccess = AccessRw;
  localparam int unsigned CodeClockAddr = 3, CodeClockOffset = 0, CodeClockWidth = 8, CodeClockCount = 1, CodeClockMin = 0, CodeClockMax = 63, CodeClockReset = 32, CodeClockAccess = AccessRw;
  localparam int unsigned DcClockAddr = 3, DcClockOffset = 8, DcClockWidth = 8, DcClockCount = 1, DcClockMin = 0, DcClockMax = 63, DcClockReset = 32, DcClockAccess = AccessRw;
  localparam int unsigned LatencyAddr = 4, LatencyOffset = 0, LatencyWidth = 5, LatencyCount = 1, LatencyMin = 0, LatencyMax = 31, LatencyReset = 0, LatencyAccess = AccessRo;
  localparam int unsigned CodeEvenAddr = 16, CodeEvenOffset = 0, CodeEvenWidth = 8, CodeEvenCount = 16, CodeEvenMin = 0, CodeEvenMax = 63, CodeEvenReset = 32, CodeEvenAccess = AccessRw;
  localparam int unsigned CodeOddAddr = 16, CodeOddOffset = 8, CodeOddWidth = 8, CodeOddCount = 16, CodeOddMin = 0, CodeOddMax = 63, CodeOddReset = 32, CodeOddAccess = AccessRw;
  localparam int unsigned DeskewAddr = 16, DeskewOffset = 16, DeskewWidth = 8, DeskewCount = 16, DeskewMin = 0, DeskewMax = 127, DeskewReset = 64, DeskewAccess = AccessRw;
  localparam int unsigned DcCodeAddr = 16, DcCodeOffset = 24, DcCodeWidth = 8, DcCodeCount = 16, DcCodeMin = 0, DcCodeMax = 63, DcCodeReset = 32, DcCodeAccess = AccessRw;
  localparam int unsigned SlipAddr = 32, SlipOffset = 0, SlipWidth = 4, SlipCount = 16, SlipMin = 0, SlipMax = 15, SlipReset = 0, SlipAccess = AccessRo;
  localparam int unsigned ReadOffsetAddr = 32, ReadOffsetOffset = 4, ReadOffsetWidth = 1, ReadOffsetCount = 16, ReadOffsetMin = 0, ReadOffsetMax = 1, ReadOffsetReset = 0, ReadOffsetAccess = AccessRo;
  localparam int unsigned LockedAddr = 32, LockedOffset = 8, LockedWidth = 1, LockedCount = 16, LockedMin = 0, LockedMax = 1, LockedReset = 0, LockedAccess = AccessRo;
  localparam int unsigned ErrorsAddr = 48, ErrorsOffset = 0, ErrorsWidth = 24, ErrorsCount = 16, ErrorsMin = 0, ErrorsMax = 16777215, ErrorsReset = 0, ErrorsAccess = AccessRo;


  // pattern field values
  localparam int unsigned PatternUser = 0;
  localparam int unsigned PatternPrbs7 = 1;
  localparam int unsigned PatternPrbs31 = 2;
  /* verilator lint_on UNUSEDPARAM */

  // step codes in status
  typedef enum logic [3:0] {
    StepReset     = 4'd0,
    StepBias      = 4'd1,
    StepClockRef  = 4'd2,
    StepSlicer    = 4'd3,
    StepDeskew    = 4'd4,
    StepAlign     = 4'd5,
    StepData      = 4'd6,
    StepIdleEntry = 4'd7,
    StepIdle      = 4'd8,
    StepWake      = 4'd9,
    StepDcPoint   = 4'd10,
    StepFailed    = 4'd11
  } step_e;

  // failure reasons in status
  typedef enum logic [2:0] {
    ReasonNone    = 3'd0,
    ReasonTimeout = 3'd1,
    ReasonRange   = 3'd2,
    ReasonNoEye   = 3'd3,
    ReasonAlign   = 3'd4
  } reason_e;

  // slicer codes in status
  typedef enum logic [1:0] {
    SlicerEven  = 2'd0,
    SlicerOdd   = 2'd1,
    SlicerClock = 2'd2,
    SlicerNone  = 2'd3
  } slicer_e;

  localparam logic [4:0] LaneClock = 5'd16;
  localparam logic [4:0] LaneNone = 5'd31;

  // step time-outs in word clocks
  localparam int unsigned TimeoutBias = 8192;
  localparam int unsigned TimeoutDcPoint = 64;
  localparam int unsigned TimeoutClockRef = 1024;
  localparam int unsigned TimeoutSlicer = 1024;
  localparam int unsigned TimeoutDeskew = 20480;
  localparam int unsigned TimeoutAlign = 512;
  localparam int unsigned TimeoutIdleEntry = 256;
  localparam int unsigned TimeoutWake = 8192;

  // transmit word sources
  typedef enum logic [1:0] {
    SourceZero   = 2'd0,
    SourcePrbs   = 2'd1,
    SourceMarker = 2'd2,
    SourceUser   = 2'd3
  } source_e;

  // The marker holds the only run of eight ones in its stream, so it fixes the bit position, and
  // its count names the word.
  function automatic logic [15:0] marker_word(logic [5:0] count);
    return {1'b0, count, 1'b0, 8'hff};
  endfunction

endpackage
