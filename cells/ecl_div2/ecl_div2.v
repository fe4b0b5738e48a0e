// ecl_div2: master-slave toggle divider; Q toggles at each rising edge of CK.
// Structural (slave QN -> master D, slave Q -> master DN); starts at Q = 0 (the
// benches pin the transistor-level start state to match). Clock complement derived
// in the latches. Power pins omitted.
`timescale 1ps/1fs
module ecl_div2 (input CK, input CKN, output Q, output QN);
  wire m, mn;
  ecl_dlatch_lo xm (.D(QN), .DN(Q), .CK(CK), .CKN(CKN), .Q(m), .QN(mn));
  ecl_dlatch_hi xs (.D(m), .DN(mn), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN));
endmodule
