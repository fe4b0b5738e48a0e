* tb_ecl_div4: divide-by-4: model comparison and highest input frequency
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
VVBIAS VBIAS 0 {{VBIAS}}
{{STIM}}
XDUT CK CKN Q QN VBIAS 0 VEE {{CELL}}
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
