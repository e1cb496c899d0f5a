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
  input  logic                  search_start_i,
  input  logic                  search_step_i,
  input  logic [2:0]            search_round_i,
  input  logic [Lanes-1:0]      even_high_i,
  input  logic [Lanes-1:0]      odd_high_i,
  input  logic                  code_clock_we_i,
  input  logic [5:0]            code_clock_i,
  input  logic                  deskew_we_i,
  input  logic                  deskew_all_i,
  input  logic [3:0]            deskew_lane_i,
  input  logic [6:0]            deskew_i,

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

  // address decode: the upper four bits name a page, the lower four a register or a lane
  logic [3:0] page, lane;
  logic       control_page, codes_page, align_page, errors_page;

  assign page         = reg_addr_i[7:4];
  assign lane         = reg_addr_i[3:0];
  assign control_page = page == 4'(TrainAddr / 16);
  assign codes_page   = page == 4'(CodeEvenAddr / 16);
  assign align_page   = page == 4'(SlipAddr / 16);
  assign errors_page  = page == 4'(ErrorsAddr / 16);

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
    end else if (codes_page) begin
      write_ok = legal(reg_wdata_i, CodeEvenOffset, CodeEvenWidth, CodeEvenMin, CodeEvenMax) &&
                 legal(reg_wdata_i, CodeOddOffset, CodeOddWidth, CodeOddMin, CodeOddMax) &&
                 legal(reg_wdata_i, DeskewOffset, DeskewWidth, DeskewMin, DeskewMax) &&
                 legal(reg_wdata_i, DcCodeOffset, DcCodeWidth, DcCodeMin, DcCodeMax);
    end
  end

  logic write, refuse;

  assign write  = reg_we_i && write_ok;
  assign refuse = reg_we_i && !write_ok;

  // control fields
  logic        sleep_q, train_q, clear_q, refused_q;
  logic [1:0]  pattern_q;
  logic [11:0] settle_q;
  logic [5:0]  code_clock_q, dc_clock_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      sleep_q      <= 1'(SleepReset);
      pattern_q    <= 2'(PatternReset);
      train_q      <= 1'(TrainReset);
      clear_q      <= 1'(ClearReset);
      refused_q    <= 1'(RefusedReset);
      settle_q     <= 12'(SettleReset);
      code_clock_q <= 6'(CodeClockReset);
      dc_clock_q   <= 6'(DcClockReset);
    end else begin
      train_q <= write && reg_addr_i == 8'(TrainAddr) && reg_wdata_i[TrainOffset];
      clear_q <= write && reg_addr_i == 8'(TrainAddr) && reg_wdata_i[ClearOffset];
      if (refuse) begin
        refused_q <= 1'b1;
      end else if (write && reg_addr_i == 8'(TrainAddr) && reg_wdata_i[ClearOffset]) begin
        refused_q <= 1'b0;
      end
      if (write && reg_addr_i == 8'(TrainAddr)) begin
        sleep_q   <= reg_wdata_i[SleepOffset];
        pattern_q <= reg_wdata_i[PatternOffset +: 2];
      end
      if (write && reg_addr_i == 8'(SettleAddr)) begin
        settle_q <= reg_wdata_i[SettleOffset +: 12];
      end

      // training writes win over the bus
      if (code_clock_we_i) begin
        code_clock_q <= code_clock_i;
      end else if (write && reg_addr_i == 8'(CodeClockAddr)) begin
        code_clock_q <= reg_wdata_i[CodeClockOffset +: 6];
      end
      if (write && reg_addr_i == 8'(CodeClockAddr)) begin
        dc_clock_q <= reg_wdata_i[DcClockOffset +: 6];
      end
    end
  end

  // lane codes
  // Every write to a lane register lands one word clock after it is asked for. Its selects are
  // registered, one for each source and one to hold, so that each bit is an AND-OR of independent
  // selects over the reset value, the bus, training and its own value. Training wins over the bus. A
  // search starts every slicer code at 32, and each step clears the bit under test where the lane
  // decided high and sets the next one, as search_next does for the clock code.
  logic [Lanes-1:0][5:0] code_even_q, code_odd_q, dc_code_q;
  logic [Lanes-1:0][6:0] deskew_q;
  logic [5:0]            code_set, code_test;

  always_comb begin
    code_set  = '0;
    code_test = '0;
    if (search_start_i) begin
      code_set = 6'b100000;
    end else if (search_step_i) begin
      for (int unsigned k = 0; k < 6; k++) begin
        code_test[k] = 3'(5 - k) == search_round_i;
        code_set[k]  = 3'(4 - k) == search_round_i;
      end
    end
  end

  logic             reset_q, step_q;
  logic [5:0]       even_data_q, odd_data_q, dc_data_q;
  logic [6:0]       deskew_data_q;
  logic [6:0]       deskew_value_q;
  logic [5:0]       set_q, test_q;
  logic [Lanes-1:0] code_bus_q, code_hold_q, deskew_bus_q, deskew_train_q, deskew_hold_q, dc_bus_q, dc_hold_q;

  always_ff @(posedge clk_i) begin
    reset_q        <= !rst_ni;
    step_q         <= rst_ni && search_step_i;
    even_data_q    <= reg_wdata_i[CodeEvenOffset +: 6];
    odd_data_q     <= reg_wdata_i[CodeOddOffset +: 6];
    deskew_data_q  <= reg_wdata_i[DeskewOffset +: 7];
    dc_data_q      <= reg_wdata_i[DcCodeOffset +: 6];
    deskew_value_q <= deskew_i;
    set_q          <= rst_ni ? code_set : '0;
    test_q         <= code_test;
  end

  for (genvar i = 0; i < Lanes; i++) begin : g_lane
    logic bus, train;

    assign bus   = rst_ni && write && codes_page && lane == 4'(i);
    assign train = deskew_we_i && (deskew_all_i || deskew_lane_i == 4'(i));

    always_ff @(posedge clk_i) begin
      code_bus_q[i]     <= bus && !search_start_i && !search_step_i;
      code_hold_q[i]    <= rst_ni && !bus && !search_start_i || rst_ni && search_step_i;
      deskew_bus_q[i]   <= bus && !train;
      deskew_train_q[i] <= rst_ni && train;
      deskew_hold_q[i]  <= rst_ni && !bus && !train;
      dc_bus_q[i]       <= bus;
      dc_hold_q[i]      <= rst_ni && !bus;
    end

    always_ff @(posedge clk_i) begin
      code_even_q[i] <= (code_bus_q[i] ? even_data_q : '0) |
                        (code_hold_q[i] ? code_even_q[i] & ~(step_q && even_high_i[i] ? test_q : '0) : '0) |
                        set_q | (reset_q ? 6'(CodeEvenReset) : '0);
      code_odd_q[i]  <= (code_bus_q[i] ? odd_data_q : '0) |
                        (code_hold_q[i] ? code_odd_q[i] & ~(step_q && odd_high_i[i] ? test_q : '0) : '0) |
                        set_q | (reset_q ? 6'(CodeOddReset) : '0);
      deskew_q[i]    <= (deskew_bus_q[i] ? deskew_data_q : '0) |
                        (deskew_train_q[i] ? deskew_value_q : '0) | (deskew_hold_q[i] ? deskew_q[i] : '0) |
                        (reset_q ? 7'(DeskewReset) : '0);
      dc_code_q[i]   <= (dc_bus_q[i] ? dc_data_q : '0) | (dc_hold_q[i] ? dc_code_q[i] : '0) |
                        (reset_q ? 6'(DcCodeReset) : '0);
    end
  end

  // read data
  // The address is decoded into one select bit a register and registered on reg_re_i, and the read
  // data is the OR of every register gated by its select. A read therefore shows the selected register
  // from the cycle after reg_re_i, with no wide multiplexer on the address.
  logic [LatencyAddr:0]   control_select_q;
  logic [Lanes-1:0]       codes_select_q, align_select_q, errors_select_q;
  logic [LatencyAddr:0][31:0] control_words;
  logic [Lanes-1:0][31:0] codes_words, align_words, errors_words;
  logic [31:0]            read_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      control_select_q <= '0;
      codes_select_q   <= '0;
      align_select_q   <= '0;
      errors_select_q  <= '0;
    end else if (reg_re_i) begin
      for (int unsigned i = 0; i <= LatencyAddr; i++) begin
        control_select_q[i] <= control_page && lane == 4'(i);
      end
      for (int unsigned i = 0; i < Lanes; i++) begin
        codes_select_q[i]  <= codes_page && lane == 4'(i);
        align_select_q[i]  <= align_page && lane == 4'(i);
        errors_select_q[i] <= errors_page && lane == 4'(i);
      end
    end
  end

  assign control_words[TrainAddr]       = place(32'(sleep_q), SleepOffset) | place(32'(pattern_q), PatternOffset);
  assign control_words[CurrentStepAddr] = place(32'(step_i), CurrentStepOffset) | place(32'(busy_i), BusyOffset) |
                                          place(32'(done_i), DoneOffset) | place(32'(failed_i), FailedOffset) |
                                          place(32'(refused_q), RefusedOffset) | place(32'(reason_i), ReasonOffset) |
                                          place(32'(fail_step_i), FailStepOffset) |
                                          place(32'(fail_slicer_i), FailSlicerOffset) |
                                          place(32'(fail_lane_i), FailLaneOffset);
  assign control_words[SettleAddr]      = place(32'(settle_q), SettleOffset);
  assign control_words[CodeClockAddr]   = place(32'(code_clock_q), CodeClockOffset) |
                                          place(32'(dc_clock_q), DcClockOffset);
  assign control_words[LatencyAddr]     = place(32'(latency_i), LatencyOffset);

  for (genvar i = 0; i < Lanes; i++) begin : g_read
    assign codes_words[i]  = place(32'(code_even_q[i]), CodeEvenOffset) | place(32'(code_odd_q[i]), CodeOddOffset) |
                             place(32'(deskew_q[i]), DeskewOffset) | place(32'(dc_code_q[i]), DcCodeOffset);
    assign align_words[i]  = place(32'(slip_i[4*i +: 4]), SlipOffset) | place(32'(read_offset_i[i]), ReadOffsetOffset) |
                             place(32'(locked_i[i]), LockedOffset);
    assign errors_words[i] = place(32'(errors_i[24*i +: 24]), ErrorsOffset);
  end

  always_comb begin
    read_q = '0;
    for (int unsigned i = 0; i <= LatencyAddr; i++) begin
      read_q |= control_select_q[i] ? control_words[i] : '0;
    end
    for (int unsigned i = 0; i < Lanes; i++) begin
      read_q |= codes_select_q[i] ? codes_words[i] : '0;
      read_q |= align_select_q[i] ? align_words[i] : '0;
      read_q |= errors_select_q[i] ? errors_words[i] : '0;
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
