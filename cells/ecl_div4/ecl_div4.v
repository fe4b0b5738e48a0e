// ecl_div4: divide-by-4, two ecl_div2 toggle stages in cascade. The first stage's
// output H/HN (collector level) reaches the second stage's clock pair through two
// emitter followers (a level shift only: modelled as wires). Q toggles at every rising
// edge of H, i.e. at every second rising edge of CK. Both stages start at Q = 0 (the
// benches pin the transistor-level start state to match). Power pins omitted.
`timescale 1ps/1fs
module ecl_div4 (input CK, input CKN, output Q, output QN);
  wire h, hn;
  ecl_div2 xt1 (.CK(CK), .CKN(CKN), .Q(h), .QN(hn));
  ecl_div2 xt2 (.CK(h), .CKN(hn), .Q(Q), .QN(QN));
endmodule
