`timescale 1ns / 1ps

module overtia_regs
  import overtia_pkg::*;
#(
  parameter int unsigned Lanes = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

  // register port
  input  logic                  reg_we_i,
  input  logic                  reg_re_i,
  input  logic [7:0]            reg_addr_i,
  input  logic [31:0]           reg_wdata_i,
  output logic [31:0]           reg_rdata_o,

  // control
  output logic                  train_o,
  output logic                  sleep_o,
  output logic [1:0]            pattern_o,
  output logic                  clear_o,
  output logic [11:0]           settle_o,

  // codes
  output logic [Lanes*6-1:0]    code_even_o,
  output logic [Lanes*6-1:0]    code_odd_o,
  output logic [5:0]            code_clock_o,
  output logic [Lanes*7-1:0]    deskew_o,
  input  logic                  code_even_we_i,
  input  logic [Lanes*6-1:0]    code_even_i,
  input  logic                  code_odd_we_i,
  input  logic [Lanes*6-1:0]    code_odd_i,
  input  logic                  code_clock_we_i,
  input  logic [5:0]            code_clock_i,
  input  logic                  deskew_we_i,
  input  logic [Lanes*7-1:0]    deskew_i,

  // status
  input  step_e                 step_i,
  input  logic                  busy_i,
  input  logic                  done_i,
  input  logic                  failed_i,
  input  reason_e               reason_i,
  input  step_e                 fail_step_i,
  input  slicer_e               fail_slicer_i,
  input  logic [4:0]            fail_lane_i,
  input  logic [4:0]            latency_i,
  input  logic [Lanes*4-1:0]    slip_i,
  input  logic [Lanes-1:0]      read_offset_i,
  input  logic [Lanes-1:0]      locked_i,
  input  logic [Lanes*24-1:0]   errors_i
);

  function automatic logic [31:0] field(logic [31:0] data, int unsigned offset, int unsigned width);
    logic [31:0] mask;
    mask = (width >= 32) ? 32'hffff_ffff : (32'd1 << width) - 32'd1;
    return (data >> offset) & mask;
  endfunction

  function automatic logic legal(logic [31:0] data, int unsigned offset, int unsigned width,
                                 int unsigned min, int unsigned max);
    logic [31:0] value;
    value = field(data, offset, width);
    return value >= min && value <= max;
  endfunction

  function automatic logic [31:0] place(logic [31:0] value, int unsigned offset);
    return value << offset;
  endfunction

  // address decode
  logic       lane_codes, lane_align, lane_errors;
  logic [3:0] lane;

  assign lane        = reg_addr_i[3:0];
  assign lane_codes  = reg_addr_i >= 8'(CodeEvenAddr) && reg_addr_i < 8'(CodeEvenAddr + Lanes);
  assign lane_align  = reg_addr_i >= 8'(SlipAddr) && reg_addr_i < 8'(SlipAddr + Lanes);
  assign lane_errors = reg_addr_i >= 8'(ErrorsAddr) && reg_addr_i < 8'(ErrorsAddr + Lanes);

  // write check
  logic write_ok;

  always_comb begin
    write_ok = 1'b0;
    if (reg_addr_i == 8'(TrainAddr)) begin
      write_ok = legal(reg_wdata_i, PatternOffset, PatternWidth, PatternMin, PatternMax);
    end else if (reg_addr_i == 8'(SettleAddr)) begin
      write_ok = legal(reg_wdata_i, SettleOffset, SettleWidth, SettleMin, SettleMax);
    end else if (reg_addr_i == 8'(CodeClockAddr)) begin
      write_ok = legal(reg_wdata_i, CodeClockOffset, CodeClockWidth, CodeClockMin, CodeClockMax) &&
                 legal(reg_wdata_i, DcClockOffset, DcClockWidth, DcClockMin, DcClockMax);
    end else if (lane_codes) begin
      write_ok = legal(reg_wdata_i, CodeEvenOffset, CodeEvenWidth, CodeEvenMin, CodeEvenMax) &&
                 legal(reg_wdata_i, CodeOddOffset, CodeOddWidth, CodeOddMin, CodeOddMax) &&
                 legal(reg_wdata_i, DeskewOffset, DeskewWidth, DeskewMin, DeskewMax) &&
                 legal(reg_wdata_i, DcCodeOffset, DcCodeWidth, DcCodeMin, DcCodeMax);
    end
  end

  // fields
  logic                sleep_q, sleep_d;
  logic [1:0]          pattern_q, pattern_d;
  logic                train_q, train_d;
  logic                clear_q, clear_d;
  logic                refused_q, refused_d;
  logic [11:0]         settle_q, settle_d;
  logic [5:0]          code_clock_q, code_clock_d;
  logic [5:0]          dc_clock_q, dc_clock_d;
  logic [Lanes*6-1:0]  code_even_q, code_even_d;
  logic [Lanes*6-1:0]  code_odd_q, code_odd_d;
  logic [Lanes*7-1:0]  deskew_q, deskew_d;
  logic [Lanes*6-1:0]  dc_code_q, dc_code_d;

  always_comb begin
    sleep_d      = sleep_q;
    pattern_d    = pattern_q;
    train_d      = 1'b0;
    clear_d      = 1'b0;
    refused_d    = refused_q;
    settle_d     = settle_q;
    code_clock_d = code_clock_q;
    dc_clock_d   = dc_clock_q;
    code_even_d  = code_even_q;
    code_odd_d   = code_odd_q;
    deskew_d     = deskew_q;
    dc_code_d    = dc_code_q;

    // bus writes
    if (reg_we_i && !write_ok) begin
      refused_d = 1'b1;
    end else if (reg_we_i) begin
      if (reg_addr_i == 8'(TrainAddr)) begin
        train_d   = reg_wdata_i[TrainOffset];
        sleep_d   = reg_wdata_i[SleepOffset];
        pattern_d = reg_wdata_i[PatternOffset +: 2];
        clear_d   = reg_wdata_i[ClearOffset];
        if (reg_wdata_i[ClearOffset]) begin
          refused_d = 1'b0;
        end
      end else if (reg_addr_i == 8'(SettleAddr)) begin
        settle_d = reg_wdata_i[SettleOffset +: 12];
      end else if (reg_addr_i == 8'(CodeClockAddr)) begin
        code_clock_d = reg_wdata_i[CodeClockOffset +: 6];
        dc_clock_d   = reg_wdata_i[DcClockOffset +: 6];
      end else if (lane_codes) begin
        code_even_d[6*lane +: 6] = reg_wdata_i[CodeEvenOffset +: 6];
        code_odd_d[6*lane +: 6]  = reg_wdata_i[CodeOddOffset +: 6];
        deskew_d[7*lane +: 7]    = reg_wdata_i[DeskewOffset +: 7];
        dc_code_d[6*lane +: 6]   = reg_wdata_i[DcCodeOffset +: 6];
      end
    end

    // training writes win over the bus
    if (code_even_we_i) begin
      code_even_d = code_even_i;
    end
    if (code_odd_we_i) begin
      code_odd_d = code_odd_i;
    end
    if (code_clock_we_i) begin
      code_clock_d = code_clock_i;
    end
    if (deskew_we_i) begin
      deskew_d = deskew_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sleep_q      <= 1'(SleepReset);
      pattern_q    <= 2'(PatternReset);
      train_q      <= 1'(TrainReset);
      clear_q      <= 1'(ClearReset);
      refused_q    <= 1'(RefusedReset);
      settle_q     <= 12'(SettleReset);
      code_clock_q <= 6'(CodeClockReset);
      dc_clock_q   <= 6'(DcClockReset);
      code_even_q  <= {Lanes{6'(CodeEvenReset)}};
      code_odd_q   <= {Lanes{6'(CodeOddReset)}};
      deskew_q     <= {Lanes{7'(DeskewReset)}};
      dc_code_q    <= {Lanes{6'(DcCodeReset)}};
    end else begin
      sleep_q      <= sleep_d;
      pattern_q    <= pattern_d;
      train_q      <= train_d;
      clear_q      <= clear_d;
      refused_q    <= refused_d;
      settle_q     <= settle_d;
      code_clock_q <= code_clock_d;
      dc_clock_q   <= dc_clock_d;
      code_even_q  <= code_even_d;
      code_odd_q   <= code_odd_d;
      deskew_q     <= deskew_d;
      dc_code_q    <= dc_code_d;
    end
  end

  // read data
  logic [31:0] read_d, read_q;

  always_comb begin
    read_d = '0;
    if (reg_addr_i == 8'(TrainAddr)) begin
      read_d = place(32'(sleep_q), SleepOffset) | place(32'(pattern_q), PatternOffset);
    end else if (reg_addr_i == 8'(CurrentStepAddr)) begin
      read_d = place(32'(step_i), CurrentStepOffset) | place(32'(busy_i), BusyOffset) |
               place(32'(done_i), DoneOffset) | place(32'(failed_i), FailedOffset) |
               place(32'(refused_q), RefusedOffset) | place(32'(reason_i), ReasonOffset) |
               place(32'(fail_step_i), FailStepOffset) | place(32'(fail_slicer_i), FailSlicerOffset) |
               place(32'(fail_lane_i), FailLaneOffset);
    end else if (reg_addr_i == 8'(SettleAddr)) begin
      read_d = place(32'(settle_q), SettleOffset);
    end else if (reg_addr_i == 8'(CodeClockAddr)) begin
      read_d = place(32'(code_clock_q), CodeClockOffset) | place(32'(dc_clock_q), DcClockOffset);
    end else if (reg_addr_i == 8'(LatencyAddr)) begin
      read_d = place(32'(latency_i), LatencyOffset);
    end else if (lane_codes) begin
      read_d = place(32'(code_even_q[6*lane +: 6]), CodeEvenOffset) |
               place(32'(code_odd_q[6*lane +: 6]), CodeOddOffset) |
               place(32'(deskew_q[7*lane +: 7]), DeskewOffset) |
               place(32'(dc_code_q[6*lane +: 6]), DcCodeOffset);
    end else if (lane_align) begin
      read_d = place(32'(slip_i[4*lane +: 4]), SlipOffset) |
               place(32'(read_offset_i[lane]), ReadOffsetOffset) |
               place(32'(locked_i[lane]), LockedOffset);
    end else if (lane_errors) begin
      read_d = place(32'(errors_i[24*lane +: 24]), ErrorsOffset);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      read_q <= '0;
    end else if (reg_re_i) begin
      read_q <= read_d;
    end
  end

  assign reg_rdata_o  = read_q;
  assign train_o      = train_q;
  assign sleep_o      = sleep_q;
  assign pattern_o    = pattern_q;
  assign clear_o      = clear_q;
  assign settle_o     = settle_q;
  assign code_even_o  = code_even_q;
  assign code_odd_o   = code_odd_q;
  assign code_clock_o = code_clock_q;
  assign deskew_o     = deskew_q;

endmodule
