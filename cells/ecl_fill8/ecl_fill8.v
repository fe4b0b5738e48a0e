// ecl_fill8: filler, 8 sites: the GND, VEE and VBIAS rails across, no devices.
// A supply/bias companion cell, no logic function; its only pins are power or
// bias pins, which the models omit, so the module has no ports.
module ecl_fill8 ();
endmodule
