# Merges the JSON files of a reference characterisation run in three sessions of the previous
# deck (flow/char.tcl and flow/lib/chardeck.tcl at f07de25, `--blocks`): delay (delay and power
# tables, CLK and D slot capacitances), cons+mpw+dcap (constraints, minimum pulse width, D
# capacitance per state) and leak (leakage). The delay session measured no leakage: its CLK
# energies are corrected here by the leak session's mean leakage over their windows, as the
# previous driver did in one session.
#   tclsh merge.tcl DELAY.json CONS.json LEAK.json OUT.json
package require json
package require json::write
lassign $argv fd fc fl out
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return [json::json2dict $t] }
set D [rd $fd]; set C [rd $fc]; set L [rd $fl]
set ltot [dict get $L leakage total_pw]
proc num {x} { return [format %.6g $x] }
proc arr {l} { return [json::write array {*}[lmap x $l {num $x}]] }
proc tab {rows} { return [json::write array {*}[lmap r $rows {arr $r}]] }
# window lengths of the CLK energies are not in the JSON: taken from the delay session's log
set log [file join [file dirname $fd] typ char.log]
set wr {}; set wf {}
foreach l [split [read [open $log]] \n] {
    if {[regexp {^RES delay (\S+) 0 .* win_rise (\S+) win_fall (\S+)} $l -> i a b]} { lappend wr $a; lappend wf $b }
}
if {[llength $wr] != 7} { error "merge: [llength $wr] CLK energy windows in $log, 7 expected" }
set pw [dict get $D power]
dict set pw clk_rise [lmap e [dict get $pw clk_rise] w $wr {expr {$e - $ltot * $w}}]
dict set pw clk_fall [lmap e [dict get $pw clk_fall] w $wf {expr {$e - $ltot * $w}}]
set cap [dict get $D capacitance]
dict for {k v} [dict get $C capacitance] { if {[string match d_* $k] && ![string match d_slot* $k]} { dict set cap $k $v } }
set capj {}
dict for {k v} $cap { lappend capj $k [arr $v] }
set ct [dict get $C constraint]
set mp [dict get $C min_pulse_width]
set st [dict get $L leakage states]
set h [open $out w]
puts $h [json::write object \
    cell [json::write string [dict get $D cell]] corner [json::write string [dict get $D corner]] \
    netlist_md5 [json::write string [dict get $D netlist_md5]] \
    made_by [json::write string "flow/char.tcl at f07de25 (deck flow/lib/chardeck.tcl), maximum step 5 ps, 12 bisection steps, in three sessions (tests/cases/char_reference/make.sh) merged by merge.tcl"] \
    delay [json::write object {*}[concat {*}[lmap k {cell_rise cell_fall rise_transition fall_transition} {list $k [tab [dict get $D delay $k]]}]]] \
    power [json::write object clk_q_rise [tab [dict get $pw clk_q_rise]] clk_q_fall [tab [dict get $pw clk_q_fall]] \
        clk_rise [arr [dict get $pw clk_rise]] clk_fall [arr [dict get $pw clk_fall]] d_rise [arr [dict get $pw d_rise]] d_fall [arr [dict get $pw d_fall]]] \
    capacitance [json::write object {*}$capj] \
    constraint [json::write object {*}[concat {*}[lmap k {setup_rise setup_fall hold_rise hold_fall} {list $k [tab [dict get $ct $k]]}]]] \
    min_pulse_width [json::write object high [arr [dict get $mp high]] low [arr [dict get $mp low]]] \
    leakage [json::write object total_pw [num $ltot] states [json::write array {*}[lmap s $st {json::write object {*}[concat {*}[lmap {k v} $s {list $k [num $v]}]]}]]]]
close $h
