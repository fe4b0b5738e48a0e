* tb_ecl_outbuf: 50 ohm output driver: swing across 2 x 50 ohm, current, polarity
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
VVBIAS VBIAS 0 {{VBIAS}}
{{STIM}}
XDUT A AN Y YN VBIAS 0 VEE {{CELL}}
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
