# Worst slack of the routed TERM_CAL at each corner, from the flow's own extraction
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

foreach corner {slow fast} {
  puts [format "slack %s setup %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "slack %s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
