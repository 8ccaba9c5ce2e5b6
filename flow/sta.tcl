define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(REGCPA_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set setup {}
set hold {}
foreach corner $::env(CORNERS) {
  set late [sta::worst_slack -max -corner $corner]
  set early [sta::worst_slack -min -corner $corner]
  puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner $late $early]
  lappend setup $late
  lappend hold $early
}

# an unconstrained design gives an infinite slack
foreach slack [concat $setup $hold] {
  if { abs($slack) > 1e6 } { error "no timed path" }
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
