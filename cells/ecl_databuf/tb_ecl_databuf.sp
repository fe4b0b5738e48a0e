* tb_ecl_databuf: data buffer: levels and polarity
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
{{STIM}}
XDUT A AN Y YN 0 VEE {{CELL}}
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
