# Reads the routed grenlo_seq (6_final.odb, its SDC and the flow's RCX parasitics) with both
# Liberty corners loaded and prints, for grenlo/seqflow.py, one section a check:
#   == setup slow, == hold slow, == setup fast, == hold fast   worst slack of each path group (ns)
#   == check_setup      unclocked or unconstrained endpoints, loops (empty when clean)
#   == electrical       max slew, capacitance and fanout violators (empty when clean)
# RESULTS_DIR and PLATFORM_DIR come from flow/run.sh.
set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "== $check $corner"
    report_checks -scenes [sta::find_scene $corner] -path_delay $delay -format slack_only -digits 3
  }
}
puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== end"
