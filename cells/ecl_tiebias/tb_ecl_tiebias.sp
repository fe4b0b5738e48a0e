* tb_ecl_tiebias: bias tie-off: VBIAS level with 10 uA pushed in
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
{{STIM}}
XDUT VBIAS 0 VEE {{CELL}}
IPUSH 0 VBIAS 10u
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
