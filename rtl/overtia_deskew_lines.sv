`timescale 1ns / 1ps

module overtia_deskew_lines (
  input  logic [6:0]  code_i,
  output logic [35:0] lines_o
);

  // line 2k is switch line k of rx_deskew and line 2k+1 its complement: t1 to t15, then code2 to code0
  always_comb begin
    for (int unsigned group = 1; group <= 15; group++) begin
      lines_o[2*(group-1)]   = code_i[6:3] >= 4'(group);
      lines_o[2*(group-1)+1] = code_i[6:3] <  4'(group);
    end
    for (int unsigned low = 0; low < 3; low++) begin
      lines_o[30+2*low]   = code_i[2-low];
      lines_o[30+2*low+1] = ~code_i[2-low];
    end
  end

endmodule
