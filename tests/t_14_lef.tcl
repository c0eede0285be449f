# LEF checks (flow/lefcheck.tcl): the regenerated LEF equals the committed one and its pins sit in
# their labelled metal on the template's layers and tracks. Damaged copies, each checked against
# itself so that only the intended check can catch it (except `number_changed`, the equality case):
#   pin_0p5_sideways   first signal pin moved 0.5 um in x          -> lef_inside
#   pin_0p01_out       its topmost shape moved up 0.01 um          -> lef_inside
#   pin_0p01_in        that shape's top edge pulled in 0.01 um     -> passes (inside side)
#   number_changed     one RECT number +0.005 (as the committed file) -> lef_equal
#   size_off_site      SIZE width 0.01 um wider (not whole sites)   -> lef_template
source [file join [file dirname [info script]] lib.tcl]
set gate [list [info nameofexecutable] [file join $wl::root flow lefcheck.tcl]]

# {start end} of the PIN block of `pin` in LEF text
proc pin_span {text pin} {
    if {![regexp -indices "\\n\\s*PIN\\s+$pin\\s*\\n" $text m]} { error "no PIN $pin" }
    regexp -indices -start [lindex $m 1] "\\n\\s*END\\s+$pin\\s*\\n" $text e
    return [list [lindex $m 0] [lindex $e 1]]
}
# map every RECT line of the pin's PORT through cmd (a command prefix: layer x0 y0 x1 y1 index ->
# new {x0 y0 x1 y1}); index counts RECTs on the pin's signal layer
proc edit_pin {text pin layer cmd} {
    lassign [pin_span $text $pin] a b
    set block [string range $text $a $b]
    set out {}; set cur ""; set i 0
    foreach l [split $block \n] {
        regexp {LAYER\s+(\S+)\s*;} $l -> cur
        if {$cur eq $layer && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s*;.*)$} $l -> pre x0 y0 x1 y1 post]} {
            set r [{*}$cmd $x0 $y0 $x1 $y1 $i]
            set l "$pre[join [lmap v $r {format %.3f $v}] { }]$post"
            incr i
        }
        lappend out $l
    }
    return [string replace $text $a $b [join $out \n]]
}
proc shift {dx dy x0 y0 x1 y1 i} { list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] }
# only the shape with the highest top edge (index top), moved or its top edge pulled
proc top_only {top dy0 dy1 x0 y0 x1 y1 i} {
    if {$i != $top} { return [list $x0 $y0 $x1 $y1] }
    list $x0 [expr {$y0 + $dy0}] $x1 [expr {$y1 + $dy1}]
}
proc topmost {text pin layer} {
    set ::tops {}
    edit_pin $text $pin $layer {apply {{x0 y0 x1 y1 i} { lappend ::tops [list $i $y1]; list $x0 $y0 $x1 $y1 }}}
    return [lindex [lsort -real -decreasing -index 1 $::tops] 0 0]
}

foreach c [wl::cells] {
    set d [t::casedir lef $c]
    set lef [wl::view $c lef]
    set gds [wl::view $c gds]
    set committed [file join $wl::root views lef $c.lef]
    t::must_pass lef_$c {*}$gate --lef $lef --committed $committed --gds $gds --run_dir [file join $d real]
    # damaged copies of the regenerated LEF (the committed one should equal it; this way the
    # cases run before the first promote too)
    if {![file exists $lef]} continue
    set text [wl::readfile $lef]
    # the first signal pin that is not the clock, and its layer
    set cell [wl::cell $c]
    set pin [lindex [dict keys [dict filter [dict get $cell pins] script {p v} {
        expr {[dict get $v use] eq "signal" && !([dict exists $v clock] && [dict get $v clock])}}]] 0]
    set layer [dict get $cell pins $pin layer]
    set top [topmost $text $pin $layer]
    set cases [list \
        pin_0p5_sideways lef_inside [edit_pin $text $pin $layer {shift 0.5 0}] \
        pin_0p01_out     lef_inside [edit_pin $text $pin $layer [list top_only $top 0.01 0.01]] \
        pin_0p01_in      pass       [edit_pin $text $pin $layer [list top_only $top 0 -0.01]] \
        size_off_site    lef_template [regsub {SIZE\s+(\S+)} $text "SIZE [format %.3f [expr {[lindex [regexp -inline {SIZE\s+(\S+)} $text] 1] + 0.01}]]"]]
    foreach {name expect body} $cases {
        set f [file join $d $name.lef]
        wl::writefile $f $body
        lassign [t::gate {*}$gate --lef $f --committed $f --gds $gds --run_dir [file join $d $name]] code out
        if {$expect eq "pass"} {
            t::check lef_${c}_$name [expr {$code == 0}] "exit $code; [t::last $out]"
        } else {
            t::check lef_${c}_$name [expr {$code == 1 && [regexp -line "^FAIL $expect:" $out]}] \
                "exit $code, $expect expected to catch it: [lindex [regexp -line -inline "^FAIL $expect:.*" $out] 0]"
        }
    }
    # one number changed, given as the committed file: the first RECT's first coordinate + 0.005
    set f [file join $d number_changed.lef]
    regexp -indices {RECT\s+(\S+)} $text -> n
    wl::writefile $f [string replace $text {*}$n [format %.3f [expr {[string range $text {*}$n] + 0.005}]]]
    lassign [t::gate {*}$gate --lef $lef --committed $f --gds $gds --run_dir [file join $d number_changed]] code out
    t::check lef_${c}_number_changed [expr {$code == 1 && [regexp -line {^FAIL lef_equal:} $out]}] \
        "exit $code: [lindex [regexp -line -inline {^FAIL lef_equal:.*} $out] 0]"
}
exit 0
