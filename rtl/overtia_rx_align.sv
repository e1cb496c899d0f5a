`timescale 1ns / 1ps

module overtia_rx_align (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        rst_sync_ni,
  input  logic        rx_clk_i,
  input  logic [15:0] rx_word_i,
  input  logic        lock_i,
  input  logic        run_i,
  input  logic [3:0]  slip_i,
  input  logic        offset_i,
  output logic        locked_o,
  output logic        marker_found_o,
  output logic [31:0] window_o,
  output logic [15:0] word_o
);

  // word register and FIFO write, rx_clk_i domain
  // The word register and the FIFO entries carry no reset, and nothing reads them before the read side
  // has locked. Each entry is loaded through an AND-OR of its own write select and a separate hold
  // select rather than a multiplexer, because the kit has no multiplexer cell.
  logic rst_rx_n;

  overtia_reset_sync u_reset_sync (
    .clk_i  (rx_clk_i),
    .rst_ni,
    .rst_no (rst_rx_n)
  );

  logic [15:0]      word_q;
  logic [3:0][15:0] fifo_q;
  logic [3:0]       write_select_q, hold_select_q;
  logic [1:0]       write_gray_q;

  always_ff @(posedge rx_clk_i) begin
    word_q <= rx_word_i;
    for (int unsigned e = 0; e < 4; e++) begin
      fifo_q[e] <= (write_select_q[e] ? word_q : '0) | (hold_select_q[e] ? fifo_q[e] : '0);
    end
  end

  // The write pointer is the one-hot write select, which turns every word clock, with its complement
  // and its Gray code beside it. These see no word clock edge until the lane's clock starts, so they
  // are reset asynchronously.
  always_ff @(posedge rx_clk_i or negedge rst_rx_n) begin
    if (!rst_rx_n) begin
      write_select_q <= 4'b0001;
      hold_select_q  <= 4'b1110;
      write_gray_q   <= '0;
    end else begin
      write_select_q <= {write_select_q[2:0], write_select_q[3]};
      hold_select_q  <= {hold_select_q[2:0], hold_select_q[3]};
      write_gray_q   <= {write_select_q[1] | write_select_q[2], write_select_q[0] | write_select_q[1]};
    end
  end

  // write pointer into clk_i
  logic [1:0] write_gray_sync;
  logic [1:0] write_sync;

  overtia_sync #(
    .Width (2)
  ) u_write_sync (
    .clk_i,
    .rst_ni (rst_sync_ni),
    .d_i (write_gray_q),
    .q_o (write_gray_sync)
  );

  assign write_sync = {write_gray_sync[1], write_gray_sync[1] ^ write_gray_sync[0]};

  // Until locked the read pointer follows the synchronised write pointer, which reads the entry
  // written between one and two word clocks earlier at any phase. Once locked it only counts, so a
  // late synchroniser sample can never repeat or skip a word. The read offset moves it one entry
  // further back, still clear of the entry being written.
  logic [1:0] write_seen_q;
  logic       locked_q, locked_d;
  logic [1:0] read_q, read_d, read_entry;
  logic [3:0] read_select_q;

  assign locked_d   = lock_i && (locked_q || write_sync != write_seen_q);
  assign read_entry = read_d - 2'(offset_i);

  always_comb begin
    if (locked_q) begin
      read_d = run_i ? read_q + 2'd1 : read_q;
    end else begin
      read_d = write_sync + 2'd1;
    end
  end

  // the entry read next, as one select a entry and only once locked
  always_ff @(posedge clk_i) begin
    if (!rst_sync_ni) begin
      write_seen_q  <= '0;
      locked_q      <= 1'b0;
      read_q        <= '0;
      read_select_q <= '0;
    end else begin
      write_seen_q <= write_sync;
      locked_q     <= locked_d;
      read_q       <= read_d;
      for (int unsigned e = 0; e < 4; e++) begin
        read_select_q[e] <= locked_d && read_entry == 2'(e);
      end
    end
  end

  // words read and slipped
  // The read words carry no reset. They stay zero until the read side locks, so nothing downstream
  // sees an unwritten FIFO entry. The slip is registered here with its complement, so each stage of
  // the shifter is an AND-OR of two independent selects; a new slip takes effect one word clock later.
  logic [15:0] read_word, raw_q, previous_q;
  logic [3:0]  slip_q, slip_n_q;
  logic [31:0] window;
  logic [22:0] slip_8;
  logic [18:0] slip_4;
  logic [16:0] slip_2;
  logic [15:0] slipped;

  always_comb begin
    read_word = '0;
    for (int unsigned e = 0; e < 4; e++) begin
      read_word |= read_select_q[e] ? fifo_q[e] : '0;
    end
  end

  always_ff @(posedge clk_i) begin
    raw_q      <= read_word;
    previous_q <= raw_q;
    slip_q     <= slip_i;
    slip_n_q   <= ~slip_i;
  end

  assign window  = {raw_q, previous_q};
  assign slip_8  = (slip_q[3] ? window[30:8] : '0) | (slip_n_q[3] ? window[22:0] : '0);
  assign slip_4  = (slip_q[2] ? slip_8[22:4] : '0) | (slip_n_q[2] ? slip_8[18:0] : '0);
  assign slip_2  = (slip_q[1] ? slip_4[18:2] : '0) | (slip_n_q[1] ? slip_4[16:0] : '0);
  assign slipped = (slip_q[0] ? slip_2[16:1] : '0) | (slip_n_q[0] ? slip_2[15:0] : '0);

  // the marker at the present slip; its run of eight ones is the only one in the stream
  assign marker_found_o = (slipped & 16'h81ff) == 16'h00ff;

  assign locked_o = locked_q;
  assign window_o = window;
  assign word_o   = slipped;

endmodule
