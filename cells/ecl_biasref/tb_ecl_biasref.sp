* tb_ecl_biasref: bias reference: VBIAS level
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
{{STIM}}
XDUT VBIAS 0 VEE ecl_biasref
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
