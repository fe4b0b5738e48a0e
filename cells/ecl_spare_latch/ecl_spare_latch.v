// ecl_spare_latch: a latch with its inputs tied so it holds Q = 1, QN = 0.
// Power and bias pins omitted.
`timescale 1ps/1fs
module ecl_spare_latch (output Q, output QN);
  assign Q = 1'b1;
  assign QN = 1'b0;
endmodule
