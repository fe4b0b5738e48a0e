// The 1:4 DEMUX (cells/ecl_demux14) as a netlist of library cells, for OpenSTA. Its two
// pairs of divided-clock followers are not a library cell: ecl_clkbuf stands in for each
// pair (the same job: CML level down to clock level). The second divider is clocked on
// the complement of the half-rate clock, as in the cell.
module ecl_demux14_sta (D, DN, CK, CKN, Q1, Q1N, Q2, Q2N, Q3, Q3N, Q4, Q4N);
  input D, DN, CK, CKN;
  output Q1, Q1N, Q2, Q2N, Q3, Q3N, Q4, Q4N;
  wire h1, h1n, ckh, ckhn, h2, h2n, ckd, ckdn, o1, o1n, o2, o2n, p1, p1n, p2, p2n, p3, p3n, p4, p4n;
  ecl_div2   xv1 (.CK(CK), .CKN(CKN), .Q(h1), .QN(h1n));
  ecl_clkbuf xf1 (.A(h1), .AN(h1n), .Y(ckh), .YN(ckhn));
  ecl_div2   xv2 (.CK(ckhn), .CKN(ckh), .Q(h2), .QN(h2n));
  ecl_clkbuf xf2 (.A(h2), .AN(h2n), .Y(ckd), .YN(ckdn));
  ecl_msdff  xa1 (.D(D), .DN(DN), .CK(ckh), .CKN(ckhn), .Q(o1), .QN(o1n));
  ecl_tsdff  xa2 (.D(D), .DN(DN), .CK(ckh), .CKN(ckhn), .Q(o2), .QN(o2n));
  ecl_tsdff  xc2 (.D(o2), .DN(o2n), .CK(ckd), .CKN(ckdn), .Q(p1), .QN(p1n));
  ecl_tsdff  xb2 (.D(o1), .DN(o1n), .CK(ckd), .CKN(ckdn), .Q(p2), .QN(p2n));
  ecl_msdff  xc1 (.D(o2), .DN(o2n), .CK(ckd), .CKN(ckdn), .Q(p3), .QN(p3n));
  ecl_msdff  xb1 (.D(o1), .DN(o1n), .CK(ckd), .CKN(ckdn), .Q(p4), .QN(p4n));
  ecl_outbuf xo1 (.A(p1), .AN(p1n), .Y(Q1), .YN(Q1N));
  ecl_outbuf xo2 (.A(p2), .AN(p2n), .Y(Q2), .YN(Q2N));
  ecl_outbuf xo3 (.A(p3), .AN(p3n), .Y(Q3), .YN(Q3N));
  ecl_outbuf xo4 (.A(p4), .AN(p4n), .Y(Q4), .YN(Q4N));
endmodule
