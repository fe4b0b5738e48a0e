# ecl_demux12 in OpenSTA (flow/sta/demux.tcl, on the netlist flow/sta/sta_netlist.py writes):
# the divided clock CKD = CK/2 at the divider xt's output
create_generated_clock -name CKD -source [get_ports CK] -divide_by 2 [get_pins xt/Q]
