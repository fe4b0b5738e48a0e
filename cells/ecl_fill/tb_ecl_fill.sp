* tb_ecl_fill: a filler (and the fillers derived from it): no path between GND, VEE, VBIAS
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
VVBIAS VBIAS 0 {{VBIAS}}
{{STIM}}
* the substrate: a filler has no tap of its own; in a row the neighbours' ptap1 tie it to VEE
* (ecl_tap, about 260 ohm); without a tie it floats and the solver finds no operating point.
* Tied through a source of its own, so that I(VVEE) stays the filler's own current
VSUBT SUBT 0 {{VEE}}
RSUB sub! SUBT 260
XDUT 0 VEE VBIAS {{CELL}}
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
