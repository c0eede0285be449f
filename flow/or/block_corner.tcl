# OpenROAD: sign-off timing of a routed block at one corner. Run by flow/block_sta.tcl as
#   openroad -no_init -exit block_corner.tcl   with the inputs in the environment:
# WL_ODB routed database, WL_LIBS Liberty files of the corner (ours and the kit's), WL_SDC the
# block's SDC (spec values, derates included), WL_RCX the kit's OpenRCX rules of the corner,
# WL_SPEF where to write the extracted parasitics. Prints `WL <key> <value>` lines the driver reads.
foreach v {WL_ODB WL_LIBS WL_SDC WL_RCX WL_SPEF} {
    if {![info exists ::env($v)]} { puts "WL error missing $v"; exit 2 }
}
read_db $::env(WL_ODB)
foreach lib $::env(WL_LIBS) {
    read_liberty $lib
    puts "WL liberty [file normalize $lib]"
}
read_sdc $::env(WL_SDC)
puts "WL sdc [file normalize $::env(WL_SDC)]"
# after CTS the clock network is real wires and buffers
set_propagated_clock [all_clocks]

# parasitics from the kit's rules for this corner, through SPEF into the timer
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WL_RCX)
puts "WL rcx [file normalize $::env(WL_RCX)]"
write_spef $::env(WL_SPEF)
read_spef $::env(WL_SPEF)

# drivers the timer has no parasitics for (a net missed by the extraction would look fast);
# the driver reads the "Found N unannotated drivers" lines
report_parasitic_annotation

puts "WL setup_wns [sta::worst_slack -max]"
puts "WL setup_tns [sta::total_negative_slack -max]"
puts "WL hold_wns [sta::worst_slack -min]"
puts "WL hold_tns [sta::total_negative_slack -min]"
# (the counts below crash OpenSTA 3.1 unless a check report has run first)
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "WL slew_violations [sta::max_slew_violation_count]"
puts "WL cap_violations [sta::max_capacitance_violation_count]"
puts "WL fanout_violations [sta::max_fanout_violation_count]"

# the cells the flow added, by master (hold buffers, clock tree, I/O buffers)
set masters [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    dict incr masters [[$inst getMaster] getName]
}
puts "WL masters $masters"
set holdbufs 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match hold* [$inst getName]]} { incr holdbufs }
}
puts "WL hold_buffers $holdbufs"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
