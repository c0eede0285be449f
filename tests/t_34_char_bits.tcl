# A multi-bit register is characterised whole: every bit's D driven and Q loaded in the same
# transients, each bit with its own constraint search (flow/char). The two-bit test register
# tests/cases/etl2_pair (two extracted wl_etl2_1 on one CLK) at typ: each bit's delay, transition,
# constraint, pulse width, arc and D energy and D capacitance tables within the accuracy limits
# (spec char_accuracy) of the single-bit library run at typ; the CLK pin energy and capacitance are
# the cell's, twice the single bit's within the energy and capacitance limits. The CPU time of
# both runs is printed (sum of the sessions' time.txt), not judged.
source [file join [file dirname [info script]] lib.tcl]
package require json
set d [t::casedir char_bits]
set single [file join [wl::view wl_etl2_1 char] typ.json]
set pex [wl::view wl_etl2_1 pex]
t::check bits_inputs [expr {[file exists $single] && [file exists $pex]}] "$single, $pex"
if {![file exists $single] || ![file exists $pex]} { exit 0 }
# the wrapper: wl_etl2_1's own port order from its .subckt line
set txt [wl::readfile $pex]
regexp -nocase -line {^\s*\.subckt\s+wl_etl2_1\s+(.*)$} [string map {"\n+" " "} $txt] -> ports
set map0 {}; set map1 {}
foreach p $ports {
    switch -nocase -- $p {
        D { lappend map0 D0; lappend map1 D1 }
        Q { lappend map0 Q0; lappend map1 Q1 }
        default { lappend map0 $p; lappend map1 $p }
    }
}
set nl [file join $d wl_etl2_pair.spice]
wl::writefile $nl "$txt\n.subckt wl_etl2_pair CLK D0 D1 Q0 Q1 VDD VSS\nXB0 $map0 wl_etl2_1\nXB1 $map1 wl_etl2_1\n.ends\n"
set out [file join $d char]
lassign [t::gate [info nameofexecutable] [file join $wl::root flow char char.tcl] --corners typ --netlist $nl \
    --celldef [file join $wl::root tests cases etl2_pair cell.tcl] --out $out wl_etl2_pair] code msg
t::check bits_char [expr {$code == 0}] "exit $code; [t::last $msg]"
set pj [file join $out typ.json]
if {![file exists $pj]} { t::check bits_json 0 "no $pj"; exit 0 }
set S [json::json2dict [wl::readfile $single]]
set P [json::json2dict [wl::readfile $pj]]
set lim [dict get [wl::spec] char_accuracy]
t::check bits_count [expr {[llength [dict get $P bits]] == 2}] "[llength [dict get $P bits]] bits in the JSON"
# flat {index value} lists
proc flat {v {pre {}}} {
    if {[llength $v] == 1 && [string is double -strict $v]} { return [list [list $pre $v]] }
    set o {}; set k 0
    foreach x $v { lappend o {*}[flat $x [concat $pre $k]]; incr k }
    return $o
}
# worst deviation of table b against table a (abs in ps for ns values, or %), x factor on a
proc worst {a b mode {factor 1}} {
    set w 0; set at ""
    foreach x [flat $a] y [flat $b] {
        lassign $x i r; lassign $y j v
        set r [expr {$r * $factor}]
        set e [expr {$mode eq "ps" ? abs($v - $r) * 1000 : ($r == 0 ? ($v == 0 ? 0 : 1e9) : abs($v / $r - 1) * 100)}]
        if {$e >= $w} { set w $e; set at $i }
    }
    return [list $w $at]
}
set k 0
foreach bit [dict get $P bits] {
    set q [dict get $bit q]
    foreach {kind paths mode lk} {
        clk_q       {{delay cell_rise} {delay cell_fall}} ps clk_q_ps
        transition  {{delay rise_transition} {delay fall_transition}} pct transition_pct
        constraint  {{constraint setup_rise} {constraint setup_fall} {constraint hold_rise} {constraint hold_fall}} ps constraint_ps
        pulse_width {{min_pulse_width high} {min_pulse_width low}} ps constraint_ps
        energy      {{power clk_q_rise} {power clk_q_fall} {power d_rise} {power d_fall}} pct energy_pct
        capacitance {{capacitance d_rise} {capacitance d_fall}} pct capacitance_pct
    } {
        set L [dict get $lim $lk]; set bad {}; set wmax 0
        foreach p $paths {
            lassign [worst [dict get $S {*}$p] [dict get $bit {*}$p] $mode] w at
            set wmax [expr {max($wmax, $w)}]
            if {$w > $L} { lappend bad "[join $p .]\[[join $at ,]\] [format %.3g $w]" }
        }
        t::check bits_${q}_$kind [expr {![llength $bad]}] [expr {[llength $bad] ? "past $L: [join $bad {, }]" : "worst [format %.3g $wmax] (limit $L)"}]
    }
    incr k
}
# the CLK pin: the cell's energy and capacitance, twice one bit's
foreach {name p lk} {clk_energy_rise {power clk_rise} energy_pct clk_energy_fall {power clk_fall} energy_pct clk_cap_capture1 {capacitance ck_rise_capture1} capacitance_pct} {
    lassign [worst [dict get $S {*}$p] [dict get $P {*}$p] pct 2] w at
    t::check bits_$name [expr {$w <= [dict get $lim $lk]}] "[format %.3g $w] % from 2 x the single bit (limit [dict get $lim $lk] %)"
}
# cost, printed: the sessions' CPU of both runs
proc cpu {dir} {
    set s 0
    foreach f [glob -nocomplain [file join $dir * time.txt]] {
        lassign [lindex [split [string trim [wl::readfile $f]] \n] end] w u sy
        if {[string is double -strict $u]} { set s [expr {$s + $u + $sy}] }
    }
    return $s
}
set c1 [cpu [file join [wl::view wl_etl2_1 char] typ]]
set c2 [cpu [file join $out typ]]
puts "char_bits: CPU of the typ corner: one bit [format %.0f $c1] s, two bits [format %.0f $c2] s (ratio [format %.2f [expr {$c1 > 0 ? $c2 / $c1 : 0}]])"
exit 0
