// ecl_biasref: tail-bias reference: a diode-connected copy of a latch tail (npn13G2 and RT) fed from GND through RREF; its VBIAS sets the current of every tail on the line.
// A supply/bias companion cell, no logic function; its only pins are power or
// bias pins, which the models omit, so the module has no ports.
module ecl_biasref ();
endmodule
