`timescale 1ns / 1ps

module overtia_bench;

  localparam int unsigned Lanes = 16;

  logic                clk_i;
  logic                clk_2g_i;
  logic                rst_ni;
  logic                reg_we_i;
  logic                reg_re_i;
  logic [7:0]          reg_addr_i;
  logic [31:0]         reg_wdata_i;
  logic [31:0]         reg_rdata_o;
  logic [Lanes*16-1:0] tx_data_i;
  logic                tx_ready_o;
  logic [Lanes*16-1:0] rx_data_o;
  logic                rx_valid_o;
  logic [Lanes*8-1:0]  tx_bits_o;
  logic                clock_run_o;
  logic                tx_mid_o;
  logic                tx_oe_o;
  logic                clock_mid_o;
  logic                clock_oe_o;
  logic                stby_o;
  logic                hold_o;
  logic                rx_reset_no;
  logic [Lanes*6-1:0]  code_even_o;
  logic [Lanes*6-1:0]  code_odd_o;
  logic [5:0]          code_clock_o;
  logic [Lanes*7-1:0]  deskew_o;
  logic [Lanes*36-1:0] deskew_lines_o;
  logic                clock_static_i;
  logic [Lanes-1:0]    rx_word_clk_i;
  logic [Lanes*16-1:0] rx_word_i;

  // every output the link model reads, in one vector read once a 2 GHz cycle
  logic [Lanes*8+Lanes*7+6+Lanes*12+8-1:0] observe;

  assign observe = {tx_bits_o, deskew_o, code_clock_o, code_odd_o, code_even_o, rx_reset_no, hold_o, stby_o,
                    clock_oe_o, clock_mid_o, clock_run_o, tx_oe_o, tx_mid_o};

  // each lane's word on its own 16-bit variable, so the model writes one lane without touching the others
  logic [15:0] rx_lane_word [Lanes];

  for (genvar i = 0; i < Lanes; i++) begin : g_lane_word
    assign rx_word_i[16*i +: 16] = rx_lane_word[i];
  end

  // Both clocks toggle in one process, so every clk_i rise lands in the same delta as a clk_2g_i rise
  // and the gearbox's clk_i to clk_2g_i paths see no simulation race.
  logic run_clocks = 1'b0;

  initial begin
    clk_i    = 1'b0;
    clk_2g_i = 1'b0;
  end

  always begin
    #0.25;
    if (run_clocks) begin
      clk_2g_i = ~clk_2g_i;
      if (clk_2g_i) begin
        clk_i = ~clk_i;
      end
    end
  end

  overtia_group #(
    .Lanes (Lanes)
  ) u_group (
    .clk_i,
    .clk_2g_i,
    .rst_ni,
    .reg_we_i,
    .reg_re_i,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .tx_data_i,
    .tx_ready_o,
    .rx_data_o,
    .rx_valid_o,
    .tx_bits_o,
    .clock_run_o,
    .tx_mid_o,
    .tx_oe_o,
    .clock_mid_o,
    .clock_oe_o,
    .stby_o,
    .hold_o,
    .rx_reset_no,
    .code_even_o,
    .code_odd_o,
    .code_clock_o,
    .deskew_o,
    .deskew_lines_o,
    .clock_static_i,
    .rx_word_clk_i,
    .rx_word_i
  );

endmodule
