// ecl_demux14: 1:4 DEMUX ("10Gbps Demultiplexer using SiGe HBT", section II.1, Fig. 1(c)). A first 1:2 stage (MS_DFF -> O1, TS_DFF -> O2)
// on CKH = CK/2; two 1:2 stages on CKD = CK/4, whose divider toggles at the falling edge
// of CKH (its CK pin on CKHN); four ecl_outbuf 50 ohm drivers. Of a word of four input
// bits b0 (earliest) .. b3, CH1 (Q1) = b0, CH2 = b1, CH3 = b2, CH4 = b3, all four moving at
// the rising edge of CKD. CKD/CKDN is the word clock (a level-shifted copy of the second
// divider's output); the followers are level shifts only (wires here). Complements
// derived in the latches. Power pins omitted.
`timescale 1ps/1fs
module ecl_demux14 (input D, input DN, input CK, input CKN,
                    output Q1, output Q1N, output Q2, output Q2N, output Q3, output Q3N,
                    output Q4, output Q4N, output CKD, output CKDN);
  wire ckh, ckhn, o1, o1n, o2, o2n, p1, p1n, p2, p2n, p3, p3n, p4, p4n;
  ecl_div2  xv1 (.CK(CK), .CKN(CKN), .Q(ckh), .QN(ckhn));
  ecl_div2  xv2 (.CK(ckhn), .CKN(ckh), .Q(CKD), .QN(CKDN));
  ecl_msdff xa1 (.D(D), .DN(DN), .CK(ckh), .CKN(ckhn), .Q(o1), .QN(o1n));
  ecl_tsdff xa2 (.D(D), .DN(DN), .CK(ckh), .CKN(ckhn), .Q(o2), .QN(o2n));
  ecl_msdff xb1 (.D(o1), .DN(o1n), .CK(CKD), .CKN(CKDN), .Q(p4), .QN(p4n));
  ecl_tsdff xb2 (.D(o1), .DN(o1n), .CK(CKD), .CKN(CKDN), .Q(p2), .QN(p2n));
  ecl_msdff xc1 (.D(o2), .DN(o2n), .CK(CKD), .CKN(CKDN), .Q(p3), .QN(p3n));
  ecl_tsdff xc2 (.D(o2), .DN(o2n), .CK(CKD), .CKN(CKDN), .Q(p1), .QN(p1n));
  ecl_outbuf xo1 (.A(p1), .AN(p1n), .Y(Q1), .YN(Q1N));
  ecl_outbuf xo2 (.A(p2), .AN(p2n), .Y(Q2), .YN(Q2N));
  ecl_outbuf xo3 (.A(p3), .AN(p3n), .Y(Q3), .YN(Q3N));
  ecl_outbuf xo4 (.A(p4), .AN(p4n), .Y(Q4), .YN(Q4N));
endmodule
