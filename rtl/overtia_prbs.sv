`timescale 1ns / 1ps

module overtia_prbs #(
  parameter int unsigned Lanes = 16
) (
  input  logic               clk_i,
  input  logic               rst_ni,
  input  logic               prbs31_i,
  input  logic               prbs7_i,
  output logic [Lanes*16-1:0] words_o
);

  // generator, x^7 + x^6 + 1 or x^31 + x^28 + 1
  // The recurrences are written as whole-vector steps rather than a loop over bits, because a loop
  // costs Icarus about 25 times the simulation time. PRBS7 reaches back 6 bits, so it takes three steps.
  logic [30:0]  history_q;
  logic [46:16] prbs7_next, prbs31_next, history_next;
  logic         stuck;

  // PRBS31 holds runs of up to 30 zeros, so a switch back to PRBS7 can leave its seven bits at zero,
  // where it would stay. The next bit is forced to one there.
  assign stuck = history_q[30:24] == '0;

  always_comb begin
    prbs7_next          = {16'b0, history_q[30:16]};
    prbs7_next[36:31]   = history_q[29:24] ^ history_q[30:25];
    prbs7_next[31]      = prbs7_next[31] | stuck;
    prbs7_next[42:37]   = prbs7_next[35:30] ^ prbs7_next[36:31];
    prbs7_next[46:43]   = prbs7_next[39:36] ^ prbs7_next[40:37];
    prbs31_next[30:16]  = history_q[30:16];
    prbs31_next[46:31]  = history_q[15:0] ^ history_q[18:3];
  end

  assign history_next = (prbs31_i ? prbs31_next : '0) | (prbs7_i ? prbs7_next : '0);

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      history_q <= '1;
    end else begin
      history_q <= history_next[46:16];
    end
  end

  // lane taps
  // Each lane sends the XOR of two delayed copies of the stream, which is the same sequence at another
  // phase. The pairs give sixteen PRBS7 phases at least 4 bits apart, neighbours at least 52 apart,
  // and sixteen different PRBS31 phases. Both taps lie in history_q, so a lane costs one XOR a bit.
  function automatic logic [9:0] lane_taps(int unsigned lane);
    unique case (lane)
      0:       return {5'd17, 5'd18};
      1:       return {5'd17, 5'd20};
      2:       return {5'd24, 5'd25};
      3:       return {5'd23, 5'd26};
      4:       return {5'd17, 5'd23};
      5:       return {5'd16, 5'd21};
      6:       return {5'd16, 5'd30};
      7:       return {5'd25, 5'd30};
      8:       return {5'd18, 5'd30};
      9:       return {5'd20, 5'd28};
      10:      return {5'd18, 5'd28};
      11:      return {5'd19, 5'd23};
      12:      return {5'd18, 5'd29};
      13:      return {5'd25, 5'd29};
      14:      return {5'd18, 5'd27};
      default: return {5'd18, 5'd20};
    endcase
  endfunction

  for (genvar i = 0; i < Lanes; i++) begin : g_lane
    localparam logic [9:0] Taps = lane_taps(i);
    localparam int unsigned First = 31 - int'(Taps[9:5]);
    localparam int unsigned Second = 31 - int'(Taps[4:0]);

    assign words_o[16*i +: 16] = history_q[First +: 16] ^ history_q[Second +: 16];
  end

endmodule
