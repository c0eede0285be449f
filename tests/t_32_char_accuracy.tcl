# The characterisation's accuracy (flow/char/accuracy.tcl, limits spec/corners.tcl char_accuracy)
# against the reference run of the previous method at a 5 ps step and 12 bisection steps on
# wl_etl2_1 at typ (tests/cases/char_reference/typ.json, tests/cases/char_reference/make.sh):
# every entry of every table kind within its limit. Planted cases are copies of the reference
# with one entry (not the first of its table) set just past the limit from this run's value, on
# each side, for each kind (must fail, the verdict naming that kind and entry), and just inside
# (must pass); a reference without one table, with a table cut short, or not JSON must fail; the
# reported worst entry is the larger of two unequal planted deviations, in both orders.
source [file join [file dirname [info script]] lib.tcl]
package require json
package require json::write
set gate [list [info nameofexecutable] [file join $wl::root flow char accuracy.tcl]]
set ref [file join $wl::root tests cases char_reference typ.json]
set new [file join [wl::view wl_etl2_1 char] typ.json]
set lim [dict get [wl::spec] char_accuracy]
set d [t::casedir char_accuracy]

lassign [t::gate {*}$gate --ref $ref --new $new] code out
foreach l [split $out \n] {
    if {[regexp {^(PASS|FAIL) accuracy (\S+): (.*)$} $l -> v kind detail]} { t::check accuracy_$kind [expr {$v eq "PASS"}] $detail }
}
t::check accuracy_verdict [expr {$code == 0}] "exit $code; [t::last $out]"
if {![file exists $new] || ![file exists $ref]} { exit 0 }

# JSON text of a dict whose leaves are numbers, lists of numbers or lists of rows
proc tojson {v} {
    if {[string is double -strict $v]} { return $v }
    if {[llength $v] % 2 == 0 && [llength $v] > 0 && ![string is double -strict [lindex $v 0]] && [llength [lindex $v 0]] == 1} {
        return [json::write object {*}[concat {*}[lmap {k x} $v {list $k [tojson $x]}]]]
    }
    if {[llength $v] == 1 && ![string is double -strict $v]} { return [json::write string $v] }
    return [json::write array {*}[lmap x $v {tojson $x}]]
}
set R [json::json2dict [wl::readfile $ref]]
set N [json::json2dict [wl::readfile $new]]
# write a copy of the reference with entries {path index value}
proc planted {name edits} {
    global R d
    set C $R
    foreach e $edits {
        lassign $e path idx val
        set t [dict get $C {*}$path]
        if {[llength $idx] == 2} { lset t {*}$idx $val } elseif {[llength $idx] == 1} { lset t $idx $val } else { set t $val }
        dict set C {*}$path $t
    }
    # keep strings (cell, corner, ...) as strings
    set f [file join $d $name.json]
    set txt [json::write object {*}[concat {*}[lmap {k v} $C {list $k [expr {$k in {cell corner netlist_md5 made_by} ? [json::write string $v] : [tojson $v]}]}]]]
    wl::writefile $f $txt
    return $f
}
proc at {path idx} {
    global N
    set t [dict get $N {*}$path]
    return [expr {[llength $idx] ? [lindex $t {*}$idx] : $t}]
}
# kind path index: one entry per kind, not the first of its table
set cases {
    clk_q       {delay cell_fall} {3 4}
    transition  {delay rise_transition} {4 2}
    constraint  {constraint hold_rise} {2 1}
    pulse_width {min_pulse_width low} {2}
    energy      {power clk_q_rise} {3 5}
    capacitance {capacitance ck_rise_capture1} {3}
    leakage     {leakage total_pw} {}
}
foreach {kind path idx} $cases {
    set v [at $path $idx]
    set key [expr {$kind in {clk_q constraint pulse_width} ? ($kind eq "clk_q" ? "clk_q_ps" : "constraint_ps") : "[dict get {transition transition energy energy capacitance capacitance leakage leakage} $kind]_pct"}]
    set L [dict get $lim $key]
    set where "[join $path .]\\\[[join $idx ,]\\\]"
    foreach {side sgn} {high 1 low -1} {
        foreach {tag f expect} [list past 1.05 fail inside 0.95 pass] {
            # the reference entry placed f x the limit away from this run's value
            if {[string match *_ps $key]} {
                set r [expr {$v - $sgn * $f * $L / 1000.0}]
            } else {
                set r [expr {$v / (1 + $sgn * $f * $L / 100.0)}]
            }
            set pf [planted ${kind}_${side}_$tag [list [list $path $idx $r]]]
            lassign [t::gate {*}$gate --ref $pf --new $new] code out
            set line [lsearch -inline -regexp [split $out \n] "accuracy $kind:"]
            if {$expect eq "fail"} {
                t::check accuracy_${kind}_${side}_past [expr {$code == 1 && [regexp "^FAIL accuracy $kind: .* at $where " $line]}] "exit $code; $line"
            } else {
                t::check accuracy_${kind}_${side}_inside [expr {$code == 0 && [string match "PASS*" $line]}] "exit $code; $line"
            }
        }
    }
}
# the worst of two unequal deviations (1.6 and 1.3 x the limit), in both orders
set v1 [at {delay cell_rise} {2 3}]; set v2 [at {delay cell_rise} {5 1}]
set L [dict get $lim clk_q_ps]
foreach {tag a b want} [list first 1.6 1.3 {2,3} second 1.3 1.6 {5,1}] {
    set pf [planted worst_$tag [list [list {delay cell_rise} {2 3} [expr {$v1 - $a * $L / 1000.0}]] \
        [list {delay cell_rise} {5 1} [expr {$v2 - $b * $L / 1000.0}]]]]
    lassign [t::gate {*}$gate --ref $pf --new $new] code out
    set line [lsearch -inline -regexp [split $out \n] {accuracy clk_q:}]
    t::check accuracy_worst_$tag [expr {$code == 1 && [string match "*cell_rise\\\[$want\\\]*" $line]}] "the larger deviation at \[$want\] expected; $line"
}
set v1 [at {power clk_rise} {1}]; set v2 [at {power clk_rise} {4}]
set L [dict get $lim energy_pct]
foreach {tag a b want} [list first 1.6 1.3 1 second 1.3 1.6 4] {
    set pf [planted worst_e_$tag [list [list {power clk_rise} {1} [expr {$v1 / (1 + $a * $L / 100.0)}]] \
        [list {power clk_rise} {4} [expr {$v2 / (1 + $b * $L / 100.0)}]]]]
    lassign [t::gate {*}$gate --ref $pf --new $new] code out
    set line [lsearch -inline -regexp [split $out \n] {accuracy energy:}]
    t::check accuracy_worst_energy_$tag [expr {$code == 1 && [string match "*clk_rise\\\[$want\\\]*" $line]}] "the larger deviation at \[$want\] expected; $line"
}
# garbled and cut inputs
set C $R; dict unset C constraint hold_fall
set f [file join $d no_hold_fall.json]
wl::writefile $f [json::write object {*}[concat {*}[lmap {k v} $C {list $k [expr {$k in {cell corner netlist_md5 made_by} ? [json::write string $v] : [tojson $v]}]}]]]
lassign [t::gate {*}$gate --ref $f --new $new] code out
t::check accuracy_table_missing [expr {$code == 1 && [regexp -line {^FAIL accuracy constraint: missing constraint.hold_fall} $out]}] [t::last $out]
set pf [planted short_row [list [list {delay cell_rise} {} [lrange [dict get $R delay cell_rise] 0 end-1]]]]
lassign [t::gate {*}$gate --ref $pf --new $new] code out
t::check accuracy_table_short [expr {$code == 1 && [regexp -line {^FAIL accuracy clk_q: missing delay.cell_rise} $out]}] [lsearch -inline -regexp [split $out \n] clk_q]
set f [file join $d truncated.json]
wl::writefile $f [string range [wl::readfile $ref] 0 200]
lassign [t::gate {*}$gate --ref $f --new $new] code out
t::check accuracy_ref_garbled [expr {$code == 1 && [regexp -line {^FAIL accuracy input: .*truncated.json missing or not JSON} $out]}] [t::last $out]
lassign [t::gate {*}$gate --ref [file join $d none.json] --new $new] code out
t::check accuracy_ref_absent [expr {$code == 1 && [regexp -line {^FAIL accuracy input: .*none.json missing} $out]}] [t::last $out]
exit 0
