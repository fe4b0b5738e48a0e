// ecl_tsdff: tristage D flip-flop. Samples D at the FALLING edge of CK (latches hi, lo)
// and re-times it to the next rising edge (third latch hi), so its output changes at
// the same edge as ecl_msdff's. Structural; complements derived in the latches.
// Power pins omitted.
`timescale 1ps/1fs
module ecl_tsdff (input D, input DN, input CK, input CKN, output Q, output QN);
  wire a, an, b, bn;
  ecl_dlatch_hi xa (.D(D), .DN(DN), .CK(CK), .CKN(CKN), .Q(a), .QN(an));
  ecl_dlatch_lo xb (.D(a), .DN(an), .CK(CK), .CKN(CKN), .Q(b), .QN(bn));
  ecl_dlatch_hi xc (.D(b), .DN(bn), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN));
endmodule
