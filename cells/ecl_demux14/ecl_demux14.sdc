# ecl_demux14 in OpenSTA (flow/sta/demux.tcl, on the netlist flow/sta/sta_netlist.py writes):
# CKH = CK/2 from the first divider xv1; CKD = CK/4 from the second, xv2, which toggles at
# CKH's falling edges (its CK pin is the follower stand-in's YN): CKD rises at CKH's edge 2
# and falls at its edge 4
create_generated_clock -name CKH -source [get_ports CK] -divide_by 2 [get_pins xv1/Q]
create_generated_clock -name CKD -source [get_pins xv1/Q] -master_clock CKH -edges {2 4 6} [get_pins xv2/Q]
