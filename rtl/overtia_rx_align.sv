`timescale 1ns / 1ps

module overtia_rx_align
  import overtia_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        rx_clk_i,
  input  logic [15:0] rx_word_i,
  input  logic        lock_i,
  input  logic        run_i,
  input  logic [3:0]  slip_i,
  input  logic        offset_i,
  output logic        locked_o,
  output logic        marker_found_o,
  output logic [3:0]  marker_slip_o,
  output logic [15:0] raw_o,
  output logic [15:0] word_o
);

  // word register and FIFO write, rx_clk_i domain
  logic rst_rx_n;

  overtia_reset_sync u_reset_sync (
    .clk_i  (rx_clk_i),
    .rst_ni,
    .rst_no (rst_rx_n)
  );

  logic [15:0] word_q;
  logic [3:0][15:0] fifo_q;
  logic [1:0]  write_q;
  logic [1:0]  write_gray_q;

  always_ff @(posedge rx_clk_i or negedge rst_rx_n) begin
    if (!rst_rx_n) begin
      word_q       <= '0;
      fifo_q       <= '0;
      write_q      <= '0;
      write_gray_q <= '0;
    end else begin
      word_q          <= rx_word_i;
      fifo_q[write_q] <= word_q;
      write_q         <= write_q + 2'd1;
      write_gray_q    <= (write_q + 2'd1) ^ ((write_q + 2'd1) >> 1);
    end
  end

  // write pointer into clk_i
  logic [1:0] write_gray_sync;
  logic [1:0] write_sync;

  overtia_sync #(
    .Width (2)
  ) u_write_sync (
    .clk_i,
    .rst_ni,
    .d_i (write_gray_q),
    .q_o (write_gray_sync)
  );

  assign write_sync = {write_gray_sync[1], write_gray_sync[1] ^ write_gray_sync[0]};

  // Until locked the read pointer follows the synchronised write pointer, which reads the entry
  // written between one and two word clocks earlier at any phase. Once locked it only counts, so a
  // late synchroniser sample can never repeat or skip a word. The read offset moves it one entry
  // further back, still clear of the entry being written.
  logic [1:0]  write_seen_q;
  logic        locked_q, locked_d;
  logic [1:0]  read_q, read_d;
  logic [1:0]  read_entry;
  logic [15:0] raw_q, previous_q, word_out_q;
  logic [31:0] window;
  logic [15:0] slipped;

  always_comb begin
    locked_d = lock_i && (locked_q || write_sync != write_seen_q);
    if (locked_q) begin
      read_d = run_i ? read_q + 2'd1 : read_q;
    end else begin
      read_d = write_sync + 2'd1;
    end
  end

  assign read_entry = read_q - 2'(offset_i);
  assign window     = {raw_q, previous_q};
  assign slipped    = window[{1'b0, slip_i} +: 16];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      write_seen_q <= '0;
      locked_q     <= 1'b0;
      read_q       <= '0;
      raw_q        <= '0;
      previous_q   <= '0;
      word_out_q   <= '0;
    end else begin
      write_seen_q <= write_sync;
      locked_q     <= locked_d;
      read_q       <= read_d;
      raw_q        <= fifo_q[read_entry];
      previous_q   <= raw_q;
      word_out_q   <= slipped;
    end
  end

  // marker search over every slip, lowest slip first
  logic [15:0] ones, found, first;

  assign ones  = window[15:0] & window[16:1] & window[17:2] & window[18:3] & window[19:4] & window[20:5] &
                 window[21:6] & window[22:7];
  assign found = ones & ~window[23:8] & ~window[30:15];
  assign first = found & (~found + 16'd1);

  assign marker_found_o = |found;
  assign marker_slip_o  = {|(first & 16'hff00), |(first & 16'hf0f0), |(first & 16'hcccc), |(first & 16'haaaa)};

  assign locked_o = locked_q;
  assign raw_o    = raw_q;
  assign word_o   = word_out_q;

endmodule
