# one corner a session, so that no clock latency mixes corners
set_cmd_units -time ns -capacitance pF -distance um

read_liberty $env(PQC_STA_LIB)
read_verilog $env(PQC_STA_NETLIST)
link_design pqc_ctrl
read_sdc $env(PQC_STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(PQC_STA_SPEF)

report_parasitic_annotation -report_unannotated

# the tree builder's dummy loads drive no net, so they carry no parasitics
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
    puts "unconnected [get_full_name $pin]"
  }
}

check_setup -verbose

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
