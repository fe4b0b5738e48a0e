* tb_ecl_tap: tap: substrate (global sub!) to VEE resistance (the runner exposes the tap's substrate node as SUBN)
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
{{STIM}}
XDUT 0 VEE SUBN {{CELL}}
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
