# Slack and violations of the routed controller at one corner (FLOW_CORNER), read as sign-off reads
# a block, with that corner's Liberty alone and parasitics extracted afresh with its RC rules.
set root $::env(VOLCAS_ROOT)
set work $::env(FLOW_WORK)
set corner $::env(FLOW_CORNER)
set results $work/results/sky130hd/volcas_ctrl/base
set reports $work/reports/sky130hd/volcas_ctrl/base
set views {slow {ss_100C_1v60 max} fast {ff_n40C_1v95 min}}
lassign [dict get $views $corner] library rc

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$library.lib
read_db $results/6_final.odb
read_sdc $root/flow/volcas_ctrl.sdc
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre
write_spef $work/volcas_ctrl_$corner.spef
read_spef $work/volcas_ctrl_$corner.spef

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# routing DRC of the detailed router's last pass: one "violation type" entry per violation, empty when clean
set drc_file $reports/5_route_drc.rpt
if {![file exists $drc_file]} { error "no routing DRC report $drc_file" }
set handle [open $drc_file]
set drc [regexp -all -line {^\s*violation type} [read $handle]]
close $handle

# signal nets with more than one pin and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

set figures [list \
  corner $corner \
  library sky130_fd_sc_hd__$library \
  rc $rc \
  setup_slack_ns [format %.4f [worst_slack -max]] \
  hold_slack_ns [format %.4f [worst_slack -min]] \
  max_slew_violations [sta::max_slew_violation_count] \
  max_capacitance_violations [sta::max_capacitance_violation_count] \
  max_fanout_violations [sta::max_fanout_violation_count] \
  routing_drc_violations $drc \
  antenna_violations [check_antennas] \
  unrouted_nets $unrouted]
set handle [open $work/report_$corner.txt w]
foreach {name value} $figures { puts $handle "$name = $value" }
close $handle
puts "report_$corner.txt:\n[join [lmap {name value} $figures {string cat "$name = $value"}] \n]"
