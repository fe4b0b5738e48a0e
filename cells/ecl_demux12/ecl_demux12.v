// ecl_demux12: 1:2 DEMUX ("10Gbps Demultiplexer using SiGe HBT", section II.1, Fig. 1(a)): MS_TFF halves the full-rate clock; MS_DFF
// (CH1 = Q1) and TS_DFF (CH2 = Q2) both update at the rising edge of the divided clock
// CKD (outputs through ecl_outbuf 50 ohm drivers): Q1 gets the bit present at that edge, Q2 the bit sampled half a divided period
// earlier (falling edge). CKD/CKDN is the divided clock (a level-shifted copy of the
// divider output). Complements derived in the latches. Power pins omitted.
`timescale 1ps/1fs
module ecl_demux12 (input D, input DN, input CK, input CKN,
                    output Q1, output Q1N, output Q2, output Q2N, output CKD, output CKDN);
  ecl_div2  xt  (.CK(CK), .CKN(CKN), .Q(CKD), .QN(CKDN));
  wire o1, o1n, o2, o2n;
  ecl_msdff xd1 (.D(D), .DN(DN), .CK(CKD), .CKN(CKDN), .Q(o1), .QN(o1n));
  ecl_tsdff xd2 (.D(D), .DN(DN), .CK(CKD), .CKN(CKDN), .Q(o2), .QN(o2n));
  // 50 ohm output drivers (ecl_outbuf) on both channels
  ecl_outbuf xb1 (.A(o1), .AN(o1n), .Y(Q1), .YN(Q1N));
  ecl_outbuf xb2 (.A(o2), .AN(o2n), .Y(Q2), .YN(Q2N));
endmodule
