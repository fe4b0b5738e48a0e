// ecl_databuf: non-inverting differential buffer, Y = A. Complement CHECKED: A == AN gives
// Y = x; YN derived (~Y). Power pins (GND VEE) omitted.
`timescale 1ps/1fs
module ecl_databuf (input A, input AN, output Y, output YN);
  assign Y  = (A !== AN) ? A : 1'bx;
  assign YN = ~Y;
endmodule
