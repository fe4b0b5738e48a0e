// ecl_outbuf: CML 50 ohm output driver, non-inverting, Y = A. Complement CHECKED: A == AN
// gives Y = x; YN derived (~Y). Power and bias pins (VBIAS GND VEE) omitted.
`timescale 1ps/1fs
module ecl_outbuf (input A, input AN, output Y, output YN);
  assign Y  = (A !== AN) ? A : 1'bx;
  assign YN = ~Y;
endmodule
