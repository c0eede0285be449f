# Spec test: flow/spec_check.tcl passes on the block's own SDC, config and timing plan, and
# fails (exit 1) on copies with one value changed: every SDC value, derate and limit just past
# the spec on each side (x1.01 and x0.99; fanout +-1), values left out, an SDC command the checker
# does not know, a Liberty name, each corner <-> RC rules pair, and the spec itself changed.
source [file join [file dirname [info script]] lib.tcl]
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

# the checker on the block's files, some replaced by a damaged copy; must pass (exit 0) or
# must fail (exit 1, a caught damage; 2 is a usage error); the detail shows the first FAIL line
proc run_check {name how args} {
    global tcl check design sdc config plan
    set a [dict create -sdc $sdc -config $config -record $plan]
    foreach {k v} $args { dict set a $k $v }
    lassign [t::gate $tcl $check {*}$a $design] code out
    set want [expr {$how eq "must_pass" ? 0 : 1}]
    set fl [lsearch -inline -regexp [split $out \n] {^FAIL }]
    t::check $name [expr {$code == $want}] "exit $code ($want expected); [expr {$fl ne {} ? $fl : [t::last $out]}]"
}
run_check spec_good must_pass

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
    foreach {side nv} $vals {
        set f [damaged sdc_${name}_$side $sdc $re $nv]
        run_check spec_sdc_${name}_$side must_fail -sdc $f
    }
}
# the clock renamed; a value left out; an SDC command the checker does not read
run_check spec_sdc_clock_name must_fail -sdc [damaged sdc_clock_name $sdc {(-name )(\S+)} clk2]
run_check spec_sdc_no_hold_uncertainty must_fail \
    -sdc [damaged sdc_no_hold $sdc {()(set_clock_uncertainty -hold .*)} "# removed"]
run_check spec_sdc_no_early_net_derate must_fail \
    -sdc [damaged sdc_no_derate $sdc {()(set_timing_derate -early -net_delay .*)} "# removed"]
run_check spec_sdc_no_max_fanout must_fail \
    -sdc [damaged sdc_no_fanout $sdc {()(set_max_fanout .*)} "# removed"]
run_check spec_sdc_unknown_command must_fail \
    -sdc [damaged sdc_unknown $sdc {()(set_load .*)} "set_false_path -from \[get_ports din\]\n\\2"]

# Liberty names in the ORFS config, corner list
set typlib [dict get $spec corners typ lib]
set slowlib [dict get $spec corners slow lib]
run_check spec_config_slow_lib must_fail \
    -config [damaged config_slow_lib $config {(ADDITIONAL_SLOW_LIBS\s+=.*/)(\S+)} $typlib.lib]
run_check spec_config_typ_lib must_fail \
    -config [damaged config_typ_lib $config {(ADDITIONAL_TYP_LIBS\s+=.*/)(\S+)} wordlatch_typ_1p20V_27C.lib]
run_check spec_config_corners must_fail \
    -config [damaged config_corners $config {(export CORNERS\s+=\s+)(.*)} typ]

# corner <-> RC rules and Liberty pairs in the timing plan
set rtyp [dict get $spec corners typ rcx]
set rslow [dict get $spec corners slow rcx]
set rfast [dict get $spec corners fast rcx]
run_check spec_rcx_slow_nom must_fail \
    -record [damaged rcx_slow_nom $plan "(\"slow\".*?\\n\\s*\"rcx\"\\s*:\\s*\"\[^\"\]*/)($rslow)" $rtyp]
run_check spec_rcx_typ_max must_fail \
    -record [damaged rcx_typ_max $plan "(\"typ\".*?\\n\\s*\"rcx\"\\s*:\\s*\"\[^\"\]*/)($rtyp)" $rslow]
run_check spec_rcx_slow_min must_fail \
    -record [damaged rcx_slow_min $plan "(\"slow\".*?\\n\\s*\"rcx\"\\s*:\\s*\"\[^\"\]*/)($rslow)" $rfast]
# the slow corner reading our typ Liberty (the plan rewritten through its JSON)
package require json
package require json::write
set rec [json::json2dict [wl::readfile $plan]]
set libs [dict get $rec corners slow liberty]
set i [lsearch -glob $libs */$slowlib.lib]
set libs [lreplace $libs $i $i [file join [file dirname [lindex $libs $i]] $typlib.lib]]
set cj {}
dict for {c d} [dict get $rec corners] {
    if {$c eq "slow"} { dict set d liberty $libs }
    lappend cj $c [json::write object rcx [json::write string [dict get $d rcx]] \
        sdc [json::write string [dict get $d sdc]] \
        liberty [json::write array {*}[lmap l [dict get $d liberty] {json::write string $l}]]]
}
set f [file join [t::casedir spec lib_slow_typ] plan.json]
wl::writefile $f [json::write object design [json::write string $design] corners [json::write object {*}$cj]]
t::check spec_case_lib_slow_typ [expr {$i >= 0}] "slow Liberty list {$libs}"
run_check spec_liberty_slow_reads_typ must_fail -record $f

# the spec changed, the block not: one value of each kind
set sf [file join $wl::root spec corners.tcl]
run_check spec_changed_sdc must_fail -spec [damaged spec_sdc $sf {(uncertainty_hold )(\S+)} 0.06]
run_check spec_changed_derate must_fail -spec [damaged spec_derate $sf {(derates \{late )(\S+)} 1.06]
run_check spec_changed_limit must_fail -spec [damaged spec_limit $sf {(max_capacitance )(\S+)} 0.21]
run_check spec_changed_rcx must_fail \
    -spec [damaged spec_rcx $sf {(slow .* rcx )(\S+)} ihp-sg13g2.nom.magic.rules]
exit 0
