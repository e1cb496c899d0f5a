`timescale 1ns / 1ps

module overtia_group
  import overtia_pkg::*;
#(
  parameter int unsigned Lanes = 16
) (
  input  logic                  clk_i,
  input  logic                  clk_2g_i,
  input  logic                  rst_ni,

  // register port
  input  logic                  reg_we_i,
  input  logic                  reg_re_i,
  input  logic [7:0]            reg_addr_i,
  input  logic [31:0]           reg_wdata_i,
  output logic [31:0]           reg_rdata_o,

  // user data
  input  logic [Lanes*16-1:0]   tx_data_i,
  output logic                  tx_ready_o,
  output logic [Lanes*16-1:0]   rx_data_o,
  output logic                  rx_valid_o,

  // transmitter, clk_2g_i domain
  output logic [Lanes*8-1:0]    tx_bits_o,
  output logic                  clock_run_o,
  output logic                  tx_mid_o,
  output logic                  tx_oe_o,
  output logic                  clock_mid_o,
  output logic                  clock_oe_o,

  // receiver controls
  output logic                  stby_o,
  output logic                  hold_o,
  output logic                  rx_reset_no,
  output logic [Lanes*6-1:0]    code_even_o,
  output logic [Lanes*6-1:0]    code_odd_o,
  output logic [5:0]            code_clock_o,
  output logic [Lanes*7-1:0]    deskew_o,
  output logic [Lanes*36-1:0]   deskew_lines_o,

  // receiver returns
  input  logic                  clock_static_i,
  input  logic [Lanes-1:0]      rx_word_clk_i,
  input  logic [Lanes*16-1:0]   rx_word_i
);

  // Registers take synchronised copies of rst_ni as a synchronous reset, because ASAP7's one flop with an
  // asynchronous pin costs a tied pin, a tie cell and an inverter each. clk_i must therefore run
  // through reset. Only the reset synchronisers, the gearbox and the analog controls see rst_ni itself.
  logic rst_sync_n;

  overtia_reset_sync u_reset_sync (
    .clk_i,
    .rst_ni,
    .rst_no (rst_sync_n)
  );

  // registers
  logic               train, sleep, clear;
  logic [1:0]         pattern;
  logic [11:0]        settle;
  logic               search_start, search_step, code_clock_we, deskew_we, deskew_all;
  logic [2:0]         search_round;
  logic [Lanes-1:0]   even_high, odd_high;
  logic [5:0]         code_clock_train;
  logic [3:0]         deskew_lane;
  logic [6:0]         deskew_train;
  step_e              step, fail_step;
  logic               busy, done, failed;
  reason_e            reason;
  slicer_e            fail_slicer;
  logic [4:0]         fail_lane, latency;
  logic [Lanes*4-1:0] slip;
  logic [Lanes-1:0]   read_offset, locked;
  logic [Lanes*24-1:0] errors;

  overtia_regs #(
    .Lanes (Lanes)
  ) u_regs (
    .clk_i,
    .rst_ni          (rst_sync_n),
    .reg_we_i,
    .reg_re_i,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .train_o         (train),
    .sleep_o         (sleep),
    .pattern_o       (pattern),
    .clear_o         (clear),
    .settle_o        (settle),
    .code_even_o,
    .code_odd_o,
    .code_clock_o,
    .deskew_o,
    .search_start_i  (search_start),
    .search_step_i   (search_step),
    .search_round_i  (search_round),
    .even_high_i     (even_high),
    .odd_high_i      (odd_high),
    .code_clock_we_i (code_clock_we),
    .code_clock_i    (code_clock_train),
    .deskew_we_i     (deskew_we),
    .deskew_all_i    (deskew_all),
    .deskew_lane_i   (deskew_lane),
    .deskew_i        (deskew_train),
    .step_i          (step),
    .busy_i          (busy),
    .done_i          (done),
    .failed_i        (failed),
    .reason_i        (reason),
    .fail_step_i     (fail_step),
    .fail_slicer_i   (fail_slicer),
    .fail_lane_i     (fail_lane),
    .latency_i       (latency),
    .slip_i          (slip),
    .read_offset_i   (read_offset),
    .locked_i        (locked),
    .errors_i        (errors)
  );

  // clock receiver output
  logic clock_static;

  overtia_sync u_clock_static_sync (
    .clk_i,
    .rst_ni (rst_sync_n),
    .d_i (clock_static_i),
    .q_o (clock_static)
  );

  // sequencer
  logic                lock, run, count_errors, count_samples, clear_errors, prbs31, prbs7;
  logic [2:0]          source_select;
  logic                tx_mid, tx_oe, clock_mid, clock_oe;
  logic [5:0]          word_count;
  logic [Lanes*16-1:0] rx_words;
  logic [Lanes*32-1:0] windows;
  logic [Lanes*2-1:0]  majority;
  logic [Lanes*6-1:0]  marker_counts;
  logic [Lanes-1:0]    word_error, marker_found;

  overtia_sequencer #(
    .Lanes (Lanes)
  ) u_sequencer (
    .clk_i,
    .rst_ni,
    .rst_sync_ni     (rst_sync_n),
    .train_i         (train),
    .sleep_i         (sleep),
    .pattern_i       (pattern),
    .clear_i         (clear),
    .settle_i        (settle),
    .code_even_i     (code_even_o),
    .code_odd_i      (code_odd_o),
    .code_clock_i    (code_clock_o),
    .search_start_o  (search_start),
    .search_step_o   (search_step),
    .search_round_o  (search_round),
    .even_high_o     (even_high),
    .odd_high_o      (odd_high),
    .code_clock_we_o (code_clock_we),
    .code_clock_o    (code_clock_train),
    .deskew_we_o     (deskew_we),
    .deskew_all_o    (deskew_all),
    .deskew_lane_o   (deskew_lane),
    .deskew_o        (deskew_train),
    .clock_static_i  (clock_static),
    .majority_i      (majority),
    .marker_count_i  (marker_counts),
    .word_error_i    (word_error),
    .locked_i        (locked),
    .marker_found_i  (marker_found),
    .lock_o          (lock),
    .run_o           (run),
    .slip_o          (slip),
    .read_offset_o   (read_offset),
    .count_errors_o  (count_errors),
    .count_samples_o (count_samples),
    .clear_errors_o  (clear_errors),
    .rx_valid_o,
    .source_select_o (source_select),
    .prbs31_o        (prbs31),
    .prbs7_o         (prbs7),
    .word_count_o    (word_count),
    .tx_mid_o        (tx_mid),
    .tx_oe_o         (tx_oe),
    .clock_mid_o     (clock_mid),
    .clock_oe_o      (clock_oe),
    .stby_o,
    .hold_o,
    .rx_reset_no,
    .step_o          (step),
    .busy_o          (busy),
    .done_o          (done),
    .failed_o        (failed),
    .reason_o        (reason),
    .fail_step_o     (fail_step),
    .fail_slicer_o   (fail_slicer),
    .fail_lane_o     (fail_lane),
    .latency_o       (latency)
  );

  assign tx_ready_o = source_select[2];
  assign rx_data_o  = rx_words;

  // one generator for the group, each lane at its own phase
  logic [Lanes*16-1:0] prbs_words;

  overtia_prbs #(
    .Lanes (Lanes)
  ) u_prbs (
    .clk_i,
    .rst_ni   (rst_sync_n),
    .prbs31_i (prbs31),
    .prbs7_i  (prbs7),
    .words_o  (prbs_words)
  );

  // data lanes
  // Each bit of the transmit word is one AND-OR of the three sources under their one-hot selects. The
  // transmit word register is a word stage with no reset; every select is low from reset.
  logic [Lanes*16-1:0] tx_words;
  logic [15:0]         marker;

  assign marker = marker_word(word_count);

  for (genvar i = 0; i < Lanes; i++) begin : g_lane
    logic [15:0] tx_word_q;

    always_ff @(posedge clk_i) begin
      tx_word_q <= (source_select[0] ? prbs_words[16*i +: 16] : '0) | (source_select[1] ? marker : '0) |
                   (source_select[2] ? tx_data_i[16*i +: 16] : '0);
    end

    assign tx_words[16*i +: 16] = tx_word_q;

    overtia_rx_align u_rx_align (
      .clk_i,
      .rst_ni,
      .rst_sync_ni    (rst_sync_n),
      .rx_clk_i       (rx_word_clk_i[i]),
      .rx_word_i      (rx_word_i[16*i +: 16]),
      .lock_i         (lock),
      .run_i          (run),
      .slip_i         (slip[4*i +: 4]),
      .offset_i       (read_offset[i]),
      .locked_o       (locked[i]),
      .marker_found_o (marker_found[i]),
      .window_o       (windows[32*i +: 32]),
      .word_o         (rx_words[16*i +: 16])
    );

    assign marker_counts[6*i +: 6] = rx_words[16*i+9 +: 6];

    overtia_checker u_checker (
      .clk_i,
      .rst_ni       (rst_sync_n),
      .prbs31_i     (prbs31),
      .prbs7_i      (prbs7),
      .valid_i      (locked[i]),
      .window_i     (windows[32*i +: 32]),
      .count_i      (count_errors),
      .sample_i     (count_samples),
      .clear_i      (clear_errors),
      .word_error_o (word_error[i]),
      .majority_o   (majority[2*i +: 2]),
      .errors_o     (errors[24*i +: 24])
    );
  end

  // deskew switch lines
  for (genvar i = 0; i < Lanes; i++) begin : g_deskew_lines
    overtia_deskew_lines u_lines (
      .code_i  (deskew_o[7*i +: 7]),
      .lines_o (deskew_lines_o[36*i +: 36])
    );
  end

  // transmitter
  overtia_gearbox #(
    .Lanes (Lanes)
  ) u_gearbox (
    .clk_i,
    .clk_2g_i,
    .rst_ni,
    .word_i      (tx_words),
    .run_i       (run),
    .mid_i       (tx_mid),
    .oe_i        (tx_oe),
    .clock_mid_i (clock_mid),
    .clock_oe_i  (clock_oe),
    .bits_o      (tx_bits_o),
    .clock_run_o,
    .mid_o       (tx_mid_o),
    .oe_o        (tx_oe_o),
    .clock_mid_o,
    .clock_oe_o
  );

endmodule
