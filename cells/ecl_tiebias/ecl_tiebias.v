// ecl_tiebias: bias tie-off: an rppd from VBIAS to VEE, for a row whose bias line has no reference (it holds the tails off).
// A supply/bias companion cell, no logic function; its only pins are power or
// bias pins, which the models omit, so the module has no ports.
module ecl_tiebias ();
endmodule
