# ============================================================================
# corner_slack.tcl   worst slack of the routed sequencer at one corner
# ============================================================================
# openroad -no_init -exit flow/corner_slack.tcl, with SEQ_RESULTS and
# SEQ_CORNER_LIB set. One Liberty per session, so no corner mixes with another.

foreach name {SEQ_RESULTS SEQ_CORNER_LIB} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(SEQ_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(SEQ_CORNER_LIB)
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# Unconstrained endpoints would hide paths from the slack below
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
  -generated_clocks

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
