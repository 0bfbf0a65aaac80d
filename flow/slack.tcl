set corner $::env(SAR_LOGIC_CORNER)
set results $::env(SAR_LOGIC_RESULTS)

define_corners $corner
read_liberty -corner $corner $::env(SAR_LOGIC_LIB)
read_db $results/6_final.odb
read_spef -corner $corner $results/6_final.spef

# the port budgets are placed against the built tree, as in the flow after clock tree synthesis
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)

puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max -scene $corner]]
puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min -scene $corner]]
