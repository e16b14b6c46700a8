# Routed timing and leakage of tac_fsm at one Liberty corner

set results $::env(TAC_RESULTS)

# load the routed design with its extracted parasitics
read_liberty $::env(TAC_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# read the SDC as the flow did after the clock tree, so port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(TAC_SDC)
set_propagated_clock [all_clocks]

# report the checks and the worst paths for the log
report_parasitic_annotation
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_power

# print the figures, refusing a slack from an empty timing graph
foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $side]
  if {abs($slack) > 1e6} {
    error "no constrained path for $name"
  }
  puts [format "figure %s %.4f" $name $slack]
}
set leakage [lindex [sta::design_power [sta::cmd_scene]] 2]
puts [format "figure leakage_uw %.5f" [expr {$leakage * 1e6}]]
