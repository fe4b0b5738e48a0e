// ecl_biasref: tail-bias reference: VBIAS is a VBE (a shunt npn13G2) plus a voltage held against VEE and temperature (a PTAT and a CTAT current in one rppd) above VEE, so every tail on the line carries that voltage over its RT.
// A supply/bias companion cell, no logic function; its only pins are power or
// bias pins, which the models omit, so the module has no ports.
module ecl_biasref ();
endmodule
