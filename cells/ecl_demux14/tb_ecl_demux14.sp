* tb_ecl_demux14: 1:4 DEMUX: the pattern of "10Gbps Demultiplexer using SiGe HBT" (section III, Fig. 7), PRBS7, 2x50 ohm swing, highest rate
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
VVBIAS VBIAS 0 {{VBIAS}}
{{STIM}}
XDUT D DN CK CKN Q1 Q1N Q2 Q2N Q3 Q3N Q4 Q4N CKD CKDN VBIAS 0 VEE {{CELL}}
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
