// ecl_msdff: master-slave D flip-flop, Q takes D at the rising edge of CK.
// Structural, as the schematic: master ecl_dlatch_lo, slave ecl_dlatch_hi; complements
// derived in the latches (DN/CKN not read). Power pins omitted.
`timescale 1ps/1fs
module ecl_msdff (input D, input DN, input CK, input CKN, output Q, output QN);
  wire m, mn;
  ecl_dlatch_lo xm (.D(D), .DN(DN), .CK(CK), .CKN(CKN), .Q(m), .QN(mn));
  ecl_dlatch_hi xs (.D(m), .DN(mn), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN));
endmodule
