# One corner a session, so that no clock latency mixes the two corners.
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
source $::env(WAIMEA_SDC)

puts "corner $::env(CORNER_NAME)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
