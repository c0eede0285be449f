# The characterisation against a reference run of the same cell and corner:
#   tclsh flow/char/accuracy.tcl --ref REF.json --new NEW.json
# Every entry of every table kind is compared; limits are the spec's (spec/corners.tcl:
# char_accuracy): CLK->Q in ps, transitions in %, setup / hold / minimum pulse width in ps, energies
# and capacitances (and leakage) in %. Prints one PASS / FAIL line per table kind with its worst
# entry, and `FAIL accuracy <kind>: missing` for a table either file lacks (an empty, shorter or
# unreadable table is never a pass). Exit 0 all within, 1 any outside or missing, 2 usage.
package require cmdline
package require json
source [file join [file dirname [info script]] .. lib wl.tcl]

set opts {{ref.arg "" "reference JSON"} {new.arg "" "JSON under test"}}
if {[catch {array set o [cmdline::getoptions argv $opts "accuracy.tcl --ref F --new F"]} msg]} { wl::die $msg }
if {$o(ref) eq "" || $o(new) eq ""} { wl::die "usage: accuracy.tcl --ref F --new F" }
set lim [dict get [wl::spec] char_accuracy]

proc load {f} {
    if {![file exists $f]} { return {} }
    if {[catch {json::json2dict [wl::readfile $f]} r]} { return {} }
    return $r
}
set R [load $o(ref)]
set N [load $o(new)]
set bad 0
foreach {f d} [list $o(ref) $R $o(new) $N] {
    if {![llength $d]} { puts "FAIL accuracy input: $f missing or not JSON"; set bad 1 }
}
if {$bad} { exit 1 }

# flat list of {index value} of a table (a number, a list or a list of rows)
proc flat {v {pre {}}} {
    if {[llength $v] == 1 && [string is double -strict $v]} { return [list [list $pre $v]] }
    set out {}
    set k 0
    foreach x $v { lappend out {*}[flat $x [concat $pre $k]]; incr k }
    return $out
}
# kind: list of {path}; mode abs_ps (values in ns) or pct; limit
set kinds [list \
    clk_q       {{delay cell_rise} {delay cell_fall}} abs_ps [dict get $lim clk_q_ps] \
    transition  {{delay rise_transition} {delay fall_transition}} pct [dict get $lim transition_pct] \
    constraint  {{constraint setup_rise} {constraint setup_fall} {constraint hold_rise} {constraint hold_fall}} abs_ps [dict get $lim constraint_ps] \
    pulse_width {{min_pulse_width high} {min_pulse_width low}} abs_ps [dict get $lim constraint_ps] \
    energy      {{power clk_q_rise} {power clk_q_fall} {power clk_rise} {power clk_fall} {power d_rise} {power d_fall}} pct [dict get $lim energy_pct] \
    capacitance [lmap k [lsort [expr {[dict exists $R capacitance] ? [dict keys [dict get $R capacitance]] : {}}]] {list capacitance $k}] pct [dict get $lim capacitance_pct] \
    leakage     {{leakage total_pw}} pct [dict get $lim leakage_pct]]
foreach {kind paths mode limit} $kinds {
    set worst ""; set wv -1; set missing {}; set n 0
    if {![llength $paths]} { lappend missing "no tables in the reference" }
    foreach p $paths {
        if {![dict exists $R {*}$p] || ![dict exists $N {*}$p]} { lappend missing [join $p .]; continue }
        set a [flat [dict get $R {*}$p]]; set b [flat [dict get $N {*}$p]]
        if {![llength $a] || [llength $a] != [llength $b]} { lappend missing "[join $p .] ([llength $a] vs [llength $b] entries)"; continue }
        foreach x $a y $b {
            lassign $x ix r; lassign $y iy v
            if {$ix ne $iy} { lappend missing "[join $p .] shape"; break }
            set e [expr {$mode eq "abs_ps" ? abs($v - $r) * 1000 : ($r == 0 ? ($v == 0 ? 0 : 1e9) : abs($v / $r - 1) * 100)}]
            incr n
            if {$e > $wv} { set wv $e; set worst "[join $p .]\[[join $ix ,]\] $v vs reference $r" }
        }
    }
    set unit [expr {$mode eq "abs_ps" ? "ps" : "%"}]
    if {[llength $missing]} {
        puts "FAIL accuracy $kind: missing [join $missing {, }]"; set bad 1
    } elseif {$wv > $limit} {
        puts "FAIL accuracy $kind: [format %.3g $wv] $unit > $limit $unit at $worst"; set bad 1
    } else {
        puts "PASS accuracy $kind: $n entries, worst [format %.3g $wv] $unit <= $limit $unit at $worst"
    }
}
exit $bad
