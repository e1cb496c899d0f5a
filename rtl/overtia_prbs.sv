`timescale 1ns / 1ps

module overtia_prbs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        prbs31_i,
  output logic [15:0] word_o,
  input  logic [15:0] check_word_i,
  input  logic        count_i,
  input  logic        clear_i,
  output logic [4:0]  word_errors_o,
  output logic [23:0] errors_o
);

  // generator, x^7 + x^6 + 1 or x^31 + x^28 + 1
  // The recurrences are written as whole-vector steps rather than a loop over bits, because a loop
  // costs Icarus about 25 times the simulation time. PRBS7 reaches back 6 bits, so it takes three steps.
  logic [30:0] gen_history_q;
  logic [46:16] prbs7_next, prbs31_next, gen_next;

  always_comb begin
    prbs7_next          = {16'b0, gen_history_q[30:16]};
    prbs7_next[36:31]   = gen_history_q[29:24] ^ gen_history_q[30:25];
    prbs7_next[42:37]   = prbs7_next[35:30] ^ prbs7_next[36:31];
    prbs7_next[46:43]   = prbs7_next[39:36] ^ prbs7_next[40:37];
    prbs31_next[30:16]  = gen_history_q[30:16];
    prbs31_next[46:31]  = gen_history_q[15:0] ^ gen_history_q[18:3];
  end

  assign gen_next = prbs31_i ? prbs31_next : prbs7_next;
  assign word_o   = gen_next[46:31];

  // self-synchronising checker
  logic [30:0] check_history_q;
  logic [46:0] check_stream;
  logic [15:0] mismatch;
  logic [4:0]  mismatch_count;

  assign check_stream   = {check_word_i, check_history_q};
  assign mismatch       = check_stream[46:31] ^ (prbs31_i ? check_stream[15:0] ^ check_stream[18:3]
                                                          : check_stream[39:24] ^ check_stream[40:25]);
  assign mismatch_count = 5'($countones(mismatch));

  logic [4:0]  word_errors_q;
  logic [23:0] errors_q, errors_d;

  always_comb begin
    errors_d = errors_q;
    if (clear_i) begin
      errors_d = '0;
    end else if (count_i) begin
      if (errors_q > 24'hff_ffff - 24'(word_errors_q)) begin
        errors_d = 24'hff_ffff;
      end else begin
        errors_d = errors_q + 24'(word_errors_q);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gen_history_q   <= '1;
      check_history_q <= '0;
      word_errors_q   <= '0;
      errors_q        <= '0;
    end else begin
      gen_history_q   <= gen_next;
      check_history_q <= check_stream[46:16];
      word_errors_q   <= mismatch_count;
      errors_q        <= errors_d;
    end
  end

  assign word_errors_o = word_errors_q;
  assign errors_o      = errors_q;

endmodule
