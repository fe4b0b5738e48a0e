// ecl_tap: substrate tap: one ptap1 tying the substrate to VEE (a row needs one within 60 sites of every npn13G2).
// A supply/bias companion cell, no logic function; its only pins are power or
// bias pins, which the models omit, so the module has no ports.
module ecl_tap ();
endmodule
