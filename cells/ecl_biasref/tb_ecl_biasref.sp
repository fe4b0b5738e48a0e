* tb_ecl_biasref: bias reference: the current of a replica latch tail on VBIAS (unloaded and
* with a block's tail base current drawn from VBIAS), its start-up from a VEE ramp, VCE.
* Template filled by sim/run.py: corner sections, the netlist under test (schematic
* or extracted), the sources, the transient and the saved vectors.
.lib cornerHBT.lib {{HBT}}
.lib cornerRES.lib {{RES}}
.include {{NETLIST}}
{{OPTIONS}}
VVEE VEE 0 {{VEE}}
{{STIM}}
XDUT VBIAS 0 VEE {{CELL}}
* replica latch tail: npn13G2 Nx=1, base on VBIAS, RT = rppd w=2 l=0.5 um to VEE (as in every
* latch); its collector two VBE below GND (diode-connected npn13G2 standing for a latch's clock
* follower and clock pair), where a latch tail's collector sits, VCE about 0.6 V
XQF 0 0 RC1 sub! npn13G2 Nx=1
XQC RC1 RC1 RC2 sub! npn13G2 Nx=1
XQREP RC2 VBIAS RE sub! npn13G2 Nx=1
XRTREP RE RE2 sub! rppd w=2e-06 l=5e-07 m=1 b=0
VIREP RE2 VEE 0
{{EXTRA}}
{{TRAN}}
.control
run
{{SAVE}}
.endc
.end
