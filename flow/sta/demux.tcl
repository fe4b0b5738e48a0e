# OpenSTA: a DEMUX as a netlist of library cells (<DEMUX>_sta.v beside this script) at one
# bit rate: the full-rate clock CK at the bit period and its divided clocks.
#   ecl_demux12: CKD = CK/2 from ecl_div2 (xt)
#   ecl_demux14: CKH = CK/2 from the first ecl_div2 (xv1); CKD = CK/4 from the second
#                (xv2), which toggles at CKH's falling edges (its CK pin is the follower
#                stand-in's YN): CKD rises at CKH edge 2 and falls at edge 4
#   sta -no_init -exit flow/sta/demux.tcl   with env LIB, PERIOD (ps), DEMUX (default ecl_demux12)
set top [expr {[info exists env(DEMUX)] ? $env(DEMUX) : "ecl_demux12"}]
read_liberty $env(LIB)
read_verilog [file dirname [info script]]/${top}_sta.v
link_design ${top}_sta
create_clock -name CK -period $env(PERIOD) [get_ports CK]
if {$top eq "ecl_demux12"} {
  create_generated_clock -name CKD -source [get_ports CK] -divide_by 2 [get_pins xt/Q]
} else {
  create_generated_clock -name CKH -source [get_ports CK] -divide_by 2 [get_pins xv1/Q]
  create_generated_clock -name CKD -source [get_pins xv1/Q] -master_clock CKH -edges {2 4 6} [get_pins xv2/Q]
}
set_propagated_clock [all_clocks]
set_clock_transition 10 [get_clocks CK]
# data launched mid-bit after the full-rate clock edge, as in the DEMUX bench
set_input_delay [expr {$env(PERIOD) / 2.0}] -clock CK [get_ports {D DN}]
set_input_transition 10 [get_ports {D DN CKN}]
set_load 10 [all_outputs]
report_checks -path_delay min_max -group_path_count 8 -fields {slew cap} -digits 2
if {$top eq "ecl_demux12"} {
  report_checks -from [get_ports CK] -to [get_pins xd1/CK] -digits 2
}
