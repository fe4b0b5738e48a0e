* tb_ecl_decap: decap: C between GND and VEE from a 1 GHz AC point
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.lib cornerCAP.lib {{CAP}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}} AC 1
{{STIM}}
* the substrate: the decap has no tap of its own; in a row the neighbours' ptap1 tie it to
* VEE (ecl_tap, about 260 ohm); without a tie it floats and the solver finds no operating point
RSUB sub! VEE 260
XDUT 0 VEE {{CELL}}
{{EXTRA}}
{{TRAN}}
.control
run
let ci = imag(i(vvee))
{{SAVE}}
.endc
.end
