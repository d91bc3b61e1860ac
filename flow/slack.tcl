# Sign-off timing at one Liberty corner on the routed netlist

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design sikomp_cal
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# 5% derate on cells and nets
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# Parasitics: an output pin without a net has nothing to annotate
report_parasitic_annotation -report_unannotated
foreach pin [get_pins */* -filter "direction == output"] {
  if {[$pin net] eq "NULL"} {
    puts "unconnected [get_full_name $pin]"
  }
}

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -digits 3
