# GDS texts (flow/gdstexts.tcl): every cell's exported stream carries text on its ports only, each
# on the kit's text pair of the pin's metal (Metal1 8/25, Metal2 10/25, Metal3 30/25), as the kit's
# cells do; the internal names stay in the .mag and in the netlists extracted from it.
#   kit            the rule holds on the kit's own cells (sg13g2_stdcell.gds)
#   real           the exported GDS passes
#   names kept     the .mag still labels internal nets; none of them is a text of the stream;
#                  the swing node (cell.tcl swing_node, probed by flow/swing.tcl) is a node of the
#                  LVS and parasitic netlists
# Copies of the exported GDS edited by tests/cases/gds_text_edit.py:
#   internal_text   one internal name of the .mag added as a text on Metal1's pair -> fails
#   port_drawing    a signal port's text moved to its metal's drawing purpose (x/0) -> fails
#   port_text_layer the same text moved to the kit's text layer 63/0              -> fails
#   port_other_pair the same text on another metal's text pair                    -> fails
#   port_dropped    the output port's text removed                                -> fails
#   second_rail_text (just inside) a second text of the ground port on its pair   -> passes
source [file join [file dirname [info script]] lib.tcl]
package require json
set gate [list [info nameofexecutable] [file join $wl::root flow gdstexts.tcl]]
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set edit [file join $wl::root tests cases gds_text_edit.py]

t::must_pass "gdstexts kit: the rule is the kit cells' own" {*}$gate --kit

foreach c [wl::cells] {
    set def [wl::cell $c]
    set gds [wl::view $c gds]
    if {![file exists $gds]} { t::check "gdstexts $c" 0 "no GDS $gds (make export)"; continue }
    t::must_pass "gdstexts $c: real export" {*}$gate --cell $c --gds $gds

    # the .mag's internal names (labels that are no port) and the stream's texts
    set pins [dict get $def pins]
    set mag [wl::readfile [file join [wl::celldir $c] $c.mag]]
    set internal [lsort -unique [lmap {- n} [regexp -all -inline -line {^[rf]label\s.*\s(\S+)$} $mag] {
        expr {[dict exists $pins $n] ? [continue] : $n}
    }]]
    lassign [t::gate $py [file join $wl::root flow gdstexts.py] $gds] code out
    set tx [json::json2dict [lindex [split [string trim $out] \n] end]]
    set texts [lmap t $tx {dict get $t text}]
    set leaked [lmap n $internal {expr {$n in $texts ? $n : [continue]}}]
    t::check "gdstexts $c: internal names kept in the .mag only" [expr {[llength $internal] && ![llength $leaked]}] \
        "[llength $internal] internal labels in the .mag ([join $internal { }]); in the stream: [expr {[llength $leaked] ? $leaked : {none}}]"
    if {[dict exists $def swing_node]} {
        set n [dict get $def swing_node]
        foreach k {lvs pex} {
            set has [regexp -line "^\[XRC\]\\S*\\s.*\\m[string map {. \\.} $n](\\.\[tn\]\\d+)?\\M" [wl::readfile [wl::view $c $k]]]
            t::check "gdstexts $c: $n named in the $k netlist" $has "[file tail [wl::view $c $k]] [expr {$has ? {names} : {does not name}}] the node $n"
        }
    }

    # the ports the cases edit: a signal input, the output, the ground rail
    set sig ""; set out_pin ""; set gnd ""
    dict for {p d} $pins {
        switch -- [dict get $d use]/[dict get $d direction] {
            signal/input  { if {$sig eq ""} { set sig $p } }
            signal/output { if {$out_pin eq ""} { set out_pin $p } }
            ground/inout  { set gnd $p }
        }
    }
    # the signal port's text layer in the real stream, and a text pair of another metal
    set sig_l [dict get [lindex $tx [lsearch -exact $texts $sig]] layer]
    set other [expr {$sig_l == 8 ? "10/25" : "8/25"}]
    set y_gnd [dict get [wl::template] vss_rail_y]
    foreach {case expect edits} [list \
        internal_text    fail [list add:[lindex $internal 0]:8/25:1.0:1.0] \
        port_drawing     fail [list move:$sig:$sig_l/0] \
        port_text_layer  fail [list move:$sig:63/0] \
        port_other_pair  fail [list move:$sig:$other] \
        port_dropped     fail [list drop:$out_pin] \
        second_rail_text pass [list add:$gnd:8/25:0.5:$y_gnd] \
    ] {
        set dir [t::casedir gds_labels $c $case]
        set copy [file join $dir $c.gds]
        file delete $copy
        lassign [t::gate $py $edit $gds $copy {*}$edits] code msg
        if {$code != 0 || ![file exists $copy]} { t::check "gdstexts $c: $case written" 0 "exit $code; [t::last $msg]"; continue }
        t::must_$expect "gdstexts $c: $case ([join $edits { }])" {*}$gate --cell $c --gds $copy
    }
}
exit 0
