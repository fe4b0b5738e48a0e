# OpenSTA: a composed cell as a netlist of library cells (flow/sta/sta_netlist.py writes it
# from the cell's schematic) at one bit rate: the full-rate clock CK at the bit period, and
# the cell's own divided clocks from its cells/<cell>/<cell>.sdc.
#   sta -no_init -exit flow/sta/demux.tcl   with env LIB, PERIOD (ps), CELL, NETLIST, SDC
foreach v {LIB PERIOD CELL NETLIST SDC} {
  if {![info exists env($v)]} { puts stderr "demux.tcl: $v is not set"; exit 2 }
}
read_liberty $env(LIB)
read_verilog $env(NETLIST)
link_design $env(CELL)_sta
create_clock -name CK -period $env(PERIOD) [get_ports CK]
source $env(SDC)
set_propagated_clock [all_clocks]
set_clock_transition 10 [get_clocks CK]
# data launched mid-bit after the full-rate clock edge, as in the DEMUX bench
set_input_delay [expr {$env(PERIOD) / 2.0}] -clock CK [get_ports {D DN}]
set_input_transition 10 [get_ports {D DN CKN}]
set_load 10 [all_outputs]
report_checks -path_delay min_max -group_path_count 8 -fields {slew cap} -digits 2
