# Liberty vs committed (flow/libcheck.tcl): the real Liberty of each characterised corner passes
# against its committed copy; damaged copies written here fail: CLK->Q table halved, hold table
# halved, one figure 1.1 % high / low, an arc removed, a table naming a missing template (sta warns);
# 0.9 % high / low pass. The 0.5 ps floor, on each side, on the small Liberty tests/cases/tiny_ff.lib.
source [file join [file dirname [info script]] lib.tcl]
set gate [list [info nameofexecutable] [file join $wl::root flow libcheck.tcl]]

# index of the brace closing the group opened at index i
proc close_brace {text i} {
    set depth 0
    for {set n [string length $text]} {$i < $n} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return $i } }
        }
    }
    error "unbalanced braces"
}
# {start end} of the timing() group whose timing_type is ttype (first one)
proc arc_span {text ttype} {
    foreach m [regexp -all -indices -inline {timing\s*\(\s*\)\s*\{} $text] {
        set o [expr {[lindex $m 1]}]
        set e [close_brace $text $o]
        if {[regexp "timing_type\\s*:\\s*\"?$ttype\"?\\s*;" [string range $text $o $e]]} { return [list $o $e] }
    }
    error "no timing_type $ttype"
}
# the text with the numbers of `values` of table `table` in arc `ttype` mapped by cmd (a command
# prefix taking the list of numbers, returning the new list)
proc edit_table {text ttype table cmd} {
    lassign [arc_span $text $ttype] o e
    set sub [string range $text $o $e]
    if {![regexp -indices "\\m$table\\s*\\(\[^)\]*\\)\\s*\\x7b" $sub m]} { error "no $table in $ttype" }
    set from [expr {$o + [lindex $m 1]}]
    set to [close_brace $text $from]
    regexp -indices -start $from {values\s*\(([^)]*)\)} $text -> v
    set body [string range $text {*}$v]
    set idx [regexp -all -indices -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $body]
    set nums [lmap i $idx {string range $body {*}$i}]
    set new [{*}$cmd $nums]
    foreach i [lreverse $idx] x [lreverse $new] {
        set body [string replace $body {*}$i [format %.10g $x]]
    }
    return [string replace $text {*}$v $body]
}
proc scale_all {f nums} { lmap x $nums {expr {$x * $f}} }
# scale only the largest value (a figure well above the 0.5 ps floor)
proc scale_max {f nums} {
    set m 0
    for {set i 1} {$i < [llength $nums]} {incr i} { if {abs([lindex $nums $i]) > abs([lindex $nums $m])} { set m $i } }
    lset nums $m [expr {[lindex $nums $m] * $f}]
    return $nums
}
proc add_first {d nums} { lset nums 0 [expr {[lindex $nums 0] + $d}]; return $nums }
# the text without the timing() group of type ttype
proc drop_timing {text ttype} {
    lassign [arc_span $text $ttype] o e
    regexp -indices -start [expr {$o - 40}] {timing\s*\(\s*\)\s*\{} $text m
    return [string replace $text [lindex $m 0] $e ""]
}

# damaged copies of `base`, given as the committed file, checked against the regenerated `lib`
proc run_cases {tag lib base dir cases} {
    global gate
    set text [wl::readfile $base]
    foreach {name expect script} $cases {
        set copy [file join $dir $name.lib]
        wl::writefile $copy [eval $script]
        # expect: pass, or the check that must catch it (fail_self: the copy against itself,
        # so that only the OpenSTA reading can catch it)
        set ref [expr {$expect eq "fail_self" ? $copy : $lib}]
        lassign [t::gate {*}$gate --lib $ref --committed $copy --run_dir [file join $dir $name]] code out
        if {$expect eq "pass"} {
            t::check libcheck_${tag}_$name [expr {$code == 0}] "exit $code; [t::last $out]"
        } else {
            set part [dict get {fail_self lib_sta figures lib_figures structure lib_structure} $expect]
            t::check libcheck_${tag}_$name [expr {$code == 1 && [regexp -line "^FAIL $part:" $out]}] \
                "exit $code, $part expected to catch it; [t::last $out]"
        }
    }
}

set damage {
    clkq_halved    figures {edit_table $text rising_edge cell_rise {scale_all 0.5}}
    hold_halved    figures {edit_table $text hold_rising rise_constraint {scale_all 0.5}}
    clkq_1p1_high  figures {edit_table $text rising_edge cell_rise {scale_max 1.011}}
    clkq_1p1_low   figures {edit_table $text rising_edge cell_rise {scale_max 0.989}}
    clkq_0p9_high  pass {edit_table $text rising_edge cell_rise {scale_max 1.009}}
    clkq_0p9_low   pass {edit_table $text rising_edge cell_rise {scale_max 0.991}}
    setup_1p1_high figures {edit_table $text setup_rising rise_constraint {scale_max 1.011}}
    hold_arc_gone  structure {drop_timing $text hold_rising}
    no_template    fail_self {regsub {cell_rise\s*\(\s*[^)\s]+\s*\)} $text {cell_rise (no_such_template)}}
}
# the time floor on each side: a 0.0335 ns transition (1 % = 0.34 ps < 0.5 ps floor)
set floor {
    slew_0p6ps_high figures {edit_table $text rising_edge fall_transition {add_first 0.0006}}
    slew_0p6ps_low  figures {edit_table $text rising_edge fall_transition {add_first -0.0006}}
    slew_0p4ps_high pass {edit_table $text rising_edge fall_transition {add_first 0.0004}}
    slew_0p4ps_low  pass {edit_table $text rising_edge fall_transition {add_first -0.0004}}
}
set tiny [file join $wl::root tests cases tiny_ff.lib]
set d [t::casedir libcheck tiny]
t::must_pass libcheck_tiny_self {*}$gate --lib $tiny --committed $tiny --run_dir [file join $d self]
run_cases tiny $tiny $tiny $d [concat $damage $floor]

foreach corner [dict get [wl::spec] characterised] {
    set name [dict get [wl::corner $corner] lib]
    set lib [file join $wl::build lib $name.lib]
    set committed [file join $wl::root views lib $name.lib]
    set d [t::casedir libcheck $corner]
    t::must_pass libcheck_$corner {*}$gate --lib $lib --committed $committed --run_dir [file join $d real]
    # damaged copies of the regenerated file (equal to the committed one when all is well)
    if {[file exists $lib]} { run_cases $corner $lib $lib $d $damage }
}
exit 0
