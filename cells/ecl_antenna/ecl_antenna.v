// ecl_antenna: antenna diode on net A (to the substrate at VEE); no logic function.
// Power pins omitted.
module ecl_antenna (input A);
endmodule
