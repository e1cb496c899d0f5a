`timescale 1ns / 1ps

module overtia_checker
  import overtia_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        prbs31_i,
  input  logic        prbs7_i,
  input  logic        valid_i,
  input  logic [31:0] window_i,
  input  logic        count_i,
  input  logic        sample_i,
  input  logic        clear_i,
  output logic        word_error_o,
  output logic [1:0]  majority_o,
  output logic [23:0] errors_o
);

  // self-synchronising checker on the newest word, the one before it and 15 older bits
  logic [14:0] older_q;
  logic [15:0] mismatch_31, mismatch_7;

  always_ff @(posedge clk_i) begin
    older_q <= window_i[15:1];
  end

  assign mismatch_31 = window_i[31:16] ^ {window_i[0], older_q} ^ {window_i[3:0], older_q[14:3]};
  assign mismatch_7  = window_i[31:16] ^ window_i[24:9] ^ window_i[25:10];

  // The history holds no reset, so the checker locks only once three words have passed since its
  // lane's FIFO read locked, and reports nothing before.
  logic [1:0] fill_q;
  logic       lock;

  assign lock = fill_q == 2'd3;

  always_ff @(posedge clk_i) begin
    if (!rst_ni || !valid_i) begin
      fill_q <= '0;
    end else if (!lock) begin
      fill_q <= fill_q + 2'd1;
    end
  end

  logic word_error_q;

  always_ff @(posedge clk_i) begin
    word_error_q <= lock && ((prbs31_i && mismatch_31 != '0) || (prbs7_i && mismatch_7 != '0));
  end

  // error count
  // The count goes up by one for every word with an error and saturates. During the slicer search the
  // sequencer borrows it instead: the low half counts the even slicer's samples (bit 0 of the newest
  // word) and the high half the odd slicer's (bit 1), one each a word.
  logic [11:0] low_q, high_q, high_sum;
  logic [12:0] low_sum;
  logic        full;

  assign full     = &{high_q, low_q};
  assign low_sum  = 13'(low_q) + 13'(sample_i ? window_i[16] : count_i && word_error_q && !full);
  assign high_sum = high_q + 12'(sample_i ? window_i[17] : low_sum[12]);

  always_ff @(posedge clk_i) begin
    if (!rst_ni || clear_i) begin
      low_q  <= '0;
      high_q <= '0;
    end else begin
      low_q  <= low_sum[11:0];
      high_q <= high_sum;
    end
  end

  assign word_error_o = word_error_q;
  assign majority_o   = {high_q[6:0] > 7'(SlicerSamples / 2), low_q[6:0] > 7'(SlicerSamples / 2)};
  assign errors_o     = {high_q, low_q};

endmodule
