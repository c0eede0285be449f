# Spec test: flow/spec_check.tcl passes on the block's own SDC, config and timing plan, and
# fails (exit 1, with the gate that must catch it failing) on copies with one value changed:
# every SDC value, derate and limit just past the spec on each side (x1.01 and x0.99; fanout
# +-1), values left out, an SDC command the checker does not know, a Liberty name, each corner
# <-> RC rules pair, and the spec itself changed. The files the timing read are compared by
# content: a copy of the SDC or of an RC rules file in another folder passes unchanged and fails
# with one number changed; a record whose sha256 is not that of the file it names fails.
source [file join [file dirname [info script]] lib.tcl]
package require json
package require json::write
set tcl [info nameofexecutable]
set check [file join $wl::root flow spec_check.tcl]
set sta [file join $wl::root flow block_sta.tcl]
set design sr8
set sdc [file join $wl::root block $design constraint.sdc]
set config [file join $wl::root block $design config.mk]
set spec [wl::spec]

# the timing script's plan: which Liberty and RC rules each corner reads
set pdir [t::casedir spec plan]
lassign [t::gate $tcl $sta -plan -run $pdir $design] code out
t::check spec_plan [expr {$code == 0}] "block_sta.tcl -plan exit $code; [t::last $out]"
set plan [file join $pdir plan.json]

# the checker on the block's files, some replaced by a damaged copy. how: must_pass (exit 0), or
# the name of the gate that must catch the damage (exit 1 with that gate's FAIL line; exit 2 is a
# usage error); the detail shows that gate's line, else the first FAIL line
proc run_check {name how args} {
    global tcl check design sdc config plan
    set a [dict create -sdc $sdc -config $config -record $plan]
    foreach {k v} $args { dict set a $k $v }
    lassign [t::gate $tcl $check {*}$a $design] code out
    set lines [split $out \n]
    if {$how eq "must_pass"} {
        set fl [lsearch -inline -regexp $lines {^FAIL }]
        set ok [expr {$code == 0}]
        set want 0
    } else {
        set fl [lsearch -inline -regexp $lines "^FAIL $how:"]
        set ok [expr {$code == 1 && $fl ne ""}]
        set want "1 and FAIL $how"
        if {$fl eq ""} { set fl [lsearch -inline -regexp $lines {^FAIL }] }
    }
    t::check $name $ok "exit $code ($want expected); [expr {$fl ne {} ? $fl : [t::last $out]}]"
}
run_check spec_good must_pass

# Timing records: the plan as a dict; `record case {corner/key entry ...}` writes the plan with
# those entries replaced (corner * = every corner) as case folder/record.json, the way
# block_sta.tcl writes it. An entry names a file by path with a sha256, by default its own.
set planrec [json::json2dict [wl::readfile $plan]]
proc entry {f {sum ""}} {
    dict create path [wl::realpath $f] sha256 [expr {$sum eq "" ? [wl::sha256 $f] : $sum}]
}
proc entry_json {e} {
    json::write object {*}[concat {*}[lmap {k v} $e {list $k [json::write string $v]}]]
}
proc record_json {rec} {
    set cj {}
    dict for {c d} [dict get $rec corners] {
        lappend cj $c [json::write object rcx [entry_json [dict get $d rcx]] sdc [entry_json [dict get $d sdc]] \
            liberty [json::write array {*}[lmap l [dict get $d liberty] {entry_json $l}]]]
    }
    return [json::write object design [json::write string [dict get $rec design]] corners [json::write object {*}$cj]]\n
}
proc record {case changes} {
    global planrec
    set rec $planrec
    foreach {where e} $changes {
        lassign [split $where /] c k
        foreach cc [expr {$c eq "*" ? [dict keys [dict get $rec corners]] : [list $c]}] {
            dict set rec corners $cc $k $e
        }
    }
    set f [file join [t::casedir spec $case] record.json]
    wl::writefile $f [record_json $rec]
    return $f
}
# the test's writer gives the plan back unchanged, so its records differ from block_sta's only where meant
t::check spec_case_record_writer [expr {[wl::readfile [record writer {}]] eq [wl::readfile $plan]}] \
    "plan.json written again from its dict"

# a copy of $file in case folder $case with regexp $re (two groups: prefix, value) replaced once
proc damaged {case file re value} {
    set d [t::casedir spec $case]
    set txt [wl::readfile $file]
    set n [regsub -line $re $txt "\\1$value" txt]
    if {$n != 1} { t::check spec_case_$case 0 "pattern {$re} matched $n times in [file tail $file]" }
    set out [file join $d [file tail $file]]
    wl::writefile $out $txt
    return $out
}

# SDC values, derates and limits: just past the spec on each side must fail
set sdc_lines {
    clock_period       {sdc clock_period}          {(-period )(\S+)}
    uncertainty_setup  {sdc uncertainty_setup}     {(set_clock_uncertainty -setup )(\S+)}
    uncertainty_hold   {sdc uncertainty_hold}      {(set_clock_uncertainty -hold )(\S+)}
    input_delay        {sdc input_delay}           {(set_input_delay )(\S+)}
    output_delay       {sdc output_delay}          {(set_output_delay )(\S+)}
    input_transition   {sdc input_transition}      {(set_input_transition )(\S+)}
    output_load        {sdc output_load}           {(set_load )(\S+)}
    derate_late_cell   {derates late}              {(set_timing_derate -late -cell_delay )(\S+)}
    derate_late_net    {derates late}              {(set_timing_derate -late -net_delay )(\S+)}
    derate_early_cell  {derates early}             {(set_timing_derate -early -cell_delay )(\S+)}
    derate_early_net   {derates early}             {(set_timing_derate -early -net_delay )(\S+)}
    max_transition     {limits max_transition}     {(set_max_transition )(\S+)}
    max_capacitance    {limits max_capacitance}    {(set_max_capacitance )(\S+)}
    max_fanout         {limits max_fanout}         {(set_max_fanout )(\S+)}
}
foreach {name key re} $sdc_lines {
    set v [dict get $spec {*}$key]
    if {$name eq "max_fanout"} {
        set vals [list hi [expr {$v + 1}] lo [expr {$v - 1}]]
    } else {
        set vals [list hi [format %.6g [expr {$v * 1.01}]] lo [format %.6g [expr {$v * 0.99}]]]
    }
    set gate [expr {[string match derate_* $name] ? "sdc_derates" : [string match max_* $name] ? "sdc_limits" : "sdc_values"}]
    foreach {side nv} $vals {
        set f [damaged sdc_${name}_$side $sdc $re $nv]
        # the timing read this copy too: only the value check can catch it
        run_check spec_sdc_${name}_$side $gate -sdc $f -record [record sdc_${name}_$side [list */sdc [entry $f]]]
    }
}
# an SDC and the record naming it (the SDC check alone must catch the damage)
proc sdc_case {name gate case re value} {
    global sdc
    set f [damaged $case $sdc $re $value]
    run_check $name $gate -sdc $f -record [record $case [list */sdc [entry $f]]]
}
# the clock renamed; a value left out; an SDC command the checker does not read
sdc_case spec_sdc_clock_name sdc_values sdc_clock_name {(-name )(\S+)} clk2
sdc_case spec_sdc_no_hold_uncertainty sdc_values sdc_no_hold {()(set_clock_uncertainty -hold .*)} "# removed"
sdc_case spec_sdc_no_early_net_derate sdc_derates sdc_no_derate {()(set_timing_derate -early -net_delay .*)} "# removed"
sdc_case spec_sdc_no_max_fanout sdc_limits sdc_no_fanout {()(set_max_fanout .*)} "# removed"
sdc_case spec_sdc_unknown_command sdc_read sdc_unknown {()(set_load .*)} "set_false_path -from \[get_ports din\]\n\\2"

# Liberty names in the ORFS config, corner list
set typlib [dict get $spec corners typ lib]
set slowlib [dict get $spec corners slow lib]
run_check spec_config_slow_lib config_liberty \
    -config [damaged config_slow_lib $config {(ADDITIONAL_SLOW_LIBS\s+=.*/)(\S+)} $typlib.lib]
run_check spec_config_typ_lib config_liberty \
    -config [damaged config_typ_lib $config {(ADDITIONAL_TYP_LIBS\s+=.*/)(\S+)} wordlatch_typ_1p20V_27C.lib]
run_check spec_config_corners config_liberty \
    -config [damaged config_corners $config {(export CORNERS\s+=\s+)(.*)} typ]

# corner <-> RC rules and Liberty pairs in the timing record (each file with its true sha256)
set kit [wl::kit]
proc rules {name} { file join $::kit libs.tech librelane openrcx $name }
set rtyp [rules [dict get $spec corners typ rcx]]
set rslow [rules [dict get $spec corners slow rcx]]
set rfast [rules [dict get $spec corners fast rcx]]
run_check spec_rcx_slow_nom corner_rcx -record [record rcx_slow_nom [list slow/rcx [entry $rtyp]]]
run_check spec_rcx_typ_max corner_rcx -record [record rcx_typ_max [list typ/rcx [entry $rslow]]]
run_check spec_rcx_slow_min corner_rcx -record [record rcx_slow_min [list slow/rcx [entry $rfast]]]
# the slow corner reading our typ Liberty
set ourslow [file join $wl::build lib $slowlib.lib]
set ourtyp [file join $wl::build lib $typlib.lib]
set libs [dict get $planrec corners slow liberty]
set i [lsearch -exact [lmap e $libs {dict get $e path}] [wl::realpath $ourslow]]
t::check spec_case_lib_slow_typ [expr {$i >= 0}] "our slow Liberty at $i in the plan's slow list"
run_check spec_liberty_slow_reads_typ corner_liberty \
    -record [record lib_slow_typ [list slow/liberty [lreplace $libs $i $i [entry $ourtyp]]]]

# Contents, not names: copies in another folder, unchanged (just inside: pass) and with one number
# changed (its first decimal number's last digit; one byte), named by the record with their sums.
proc copy_case {case src {change 0}} {
    set fh [open $src rb]; set txt [read $fh]; close $fh
    if {$change} {
        if {![regexp -indices {\d\.\d+} $txt r]} { error "no decimal number in $src" }
        set at [lindex $r 1]
        set txt [string replace $txt $at $at [expr {([string index $txt $at] + 1) % 10}]]
    }
    set f [file join [t::casedir spec $case] [file tail $src]]
    file delete $f
    set fh [open $f wb]; puts -nonewline $fh $txt; close $fh
    return $f
}
set f [copy_case sdc_copy_same $sdc]
run_check spec_sdc_copy_same must_pass -record [record sdc_copy_same [list */sdc [entry $f]]]
set sdcchanged [copy_case sdc_copy_changed $sdc 1]
run_check spec_sdc_copy_changed timing_sdc -record [record sdc_copy_changed [list */sdc [entry $sdcchanged]]]
set f [copy_case rcx_copy_same $rslow]
run_check spec_rcx_copy_same must_pass -record [record rcx_copy_same [list slow/rcx [entry $f]]]
set f [copy_case rcx_copy_changed $rslow 1]
run_check spec_rcx_copy_changed corner_rcx -record [record rcx_copy_changed [list slow/rcx [entry $f]]]
set f [copy_case lib_copy_same $ourslow]
run_check spec_liberty_copy_same must_pass \
    -record [record lib_copy_same [list slow/liberty [lreplace $libs $i $i [entry $f]]]]
set f [copy_case lib_copy_changed $ourslow 1]
run_check spec_liberty_copy_changed corner_liberty \
    -record [record lib_copy_changed [list slow/liberty [lreplace $libs $i $i [entry $f]]]]

# the record itself checked: a sum that is not that of the file named, no sum, no file
set sdcsum [wl::sha256 $sdc]
run_check spec_record_sum_sdc record_sums \
    -record [record sum_sdc [list */sdc [entry $sdcchanged $sdcsum]]]
run_check spec_record_sum_rules record_sums \
    -record [record sum_rules [list slow/rcx [entry $rslow [wl::sha256 $rtyp]]]]
set e [lindex $libs $i]
set s [dict get $e sha256]
dict set e sha256 [string replace $s 0 0 [expr {[string index $s 0] eq "0" ? "1" : "0"}]]
run_check spec_record_sum_liberty record_sums -record [record sum_lib [list slow/liberty [lreplace $libs $i $i $e]]]
run_check spec_record_no_sum record_sums -record [record no_sum [list typ/sdc [dict create path [wl::realpath $sdc]]]]
run_check spec_record_no_file record_sums \
    -record [record no_file [list typ/sdc [dict create path [file join [t::casedir spec no_file] absent.sdc] sha256 $sdcsum]]]

# the spec changed, the block not: one value of each kind
set sf [file join $wl::root spec corners.tcl]
run_check spec_changed_sdc sdc_values -spec [damaged spec_sdc $sf {(uncertainty_hold )(\S+)} 0.06]
run_check spec_changed_derate sdc_derates -spec [damaged spec_derate $sf {(derates \{late )(\S+)} 1.06]
run_check spec_changed_limit sdc_limits -spec [damaged spec_limit $sf {(max_capacitance )(\S+)} 0.21]
run_check spec_changed_rcx corner_rcx \
    -spec [damaged spec_rcx $sf {(slow .* rcx )(\S+)} ihp-sg13g2.nom.magic.rules]
exit 0
