# Slack at each corner and antenna violations of the routed sequencer, read back from the flow's results
set results $::env(DOLVIK_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(DOLVIK_SLOW_LIB)
read_liberty -corner fast $::env(DOLVIK_FAST_LIB)
read_db $results/6_final.odb

set ::clock_tree_built 1
source $::env(DOLVIK_SDC)
read_spef $results/6_final.spef

foreach corner {slow fast} {
  puts "dolvik $corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "dolvik $corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
puts "dolvik antenna [check_antennas]"
