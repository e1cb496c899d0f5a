`timescale 1ns / 1ps

module overtia_gearbox #(
  parameter int unsigned Lanes = 16
) (
  input  logic                clk_i,
  input  logic                clk_2g_i,
  input  logic                rst_ni,
  input  logic [Lanes*16-1:0] word_i,
  input  logic                run_i,
  input  logic                mid_i,
  input  logic                oe_i,
  input  logic                clock_mid_i,
  input  logic                clock_oe_i,
  output logic [Lanes*8-1:0]  bits_o,
  output logic                clock_run_o,
  output logic                mid_o,
  output logic                oe_o,
  output logic                clock_mid_o,
  output logic                clock_oe_o
);

  logic rst_2g_n;

  overtia_reset_sync u_reset_sync (
    .clk_i  (clk_2g_i),
    .rst_ni,
    .rst_no (rst_2g_n)
  );

  // word phase
  logic tick_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tick_q <= 1'b0;
    end else begin
      tick_q <= ~tick_q;
    end
  end

  // clk_2g_i is generated with clk_i, so word_i and tick_q are taken as synchronous paths. A 2 GHz
  // edge that sees tick_q changed is the middle of a word clock, and the new word starts there. The
  // edge after it is the next clk_i edge, which still samples the same word, so the upper half is
  // taken straight from word_i then.
  logic               tick_seen_q;
  logic               first_half;
  logic [Lanes*8-1:0] bits_q;
  logic               lower_q, upper_q;
  logic               run_q, mid_q, oe_q, clock_mid_q, clock_oe_q;

  assign first_half = tick_q != tick_seen_q;

  // Halves alternate on every 2 GHz edge, so the half after this edge is known a cycle ahead. It is
  // held in two separate registers, which lets each bit be an AND-OR of independent selects.
  always_ff @(posedge clk_2g_i) begin
    lower_q <= !first_half;
    upper_q <= first_half;
  end

  always_ff @(posedge clk_2g_i or negedge rst_2g_n) begin
    if (!rst_2g_n) begin
      tick_seen_q <= 1'b0;
      run_q       <= 1'b0;
      mid_q       <= 1'b0;
      oe_q        <= 1'b0;
      clock_mid_q <= 1'b0;
      clock_oe_q  <= 1'b0;
    end else begin
      tick_seen_q <= tick_q;
      if (first_half) begin
        run_q       <= run_i;
        mid_q       <= mid_i;
        oe_q        <= oe_i;
        clock_mid_q <= clock_mid_i;
        clock_oe_q  <= clock_oe_i;
      end
    end
  end

  // The bit register carries no reset. Its words come from the transmit word register, which the
  // sequencer fills with zeros from reset on.
  for (genvar i = 0; i < Lanes; i++) begin : g_lane
    always_ff @(posedge clk_2g_i) begin
      bits_q[8*i +: 8] <= (lower_q ? word_i[16*i +: 8] : '0) | (upper_q ? word_i[16*i+8 +: 8] : '0);
    end
  end

  assign bits_o      = bits_q;
  assign clock_run_o = run_q;
  assign mid_o       = mid_q;
  assign oe_o        = oe_q;
  assign clock_mid_o = clock_mid_q;
  assign clock_oe_o  = clock_oe_q;

endmodule
