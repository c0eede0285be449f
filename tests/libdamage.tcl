# Text surgery on a Liberty file for damaged copies in tests (the file stays as written, only the
# numbers of one table or attribute change). Groups are found by header regexp and brace matching.
namespace eval ld {}

# index of the '}' closing the group whose '{' is at index i
proc ld::close {text i} {
    set depth 0
    set n [string length $text]
    for {} {$i < $n} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { incr depth -1; if {$depth == 0} { return $i } }
        }
    }
    error "unbalanced braces"
}
# groups whose header matches re (re must end at the opening brace) inside span {from to};
# optional body regexp filter. Returns a list of spans {open close}.
proc ld::groups {text span re {body ""}} {
    lassign $span from to
    set out {}
    set i $from
    while {[regexp -start $i -indices -- $re $text m] && [lindex $m 1] < $to} {
        set o [lindex $m 1]
        set c [ld::close $text $o]
        if {$body eq "" || [regexp -- $body [string range $text $o $c]]} { lappend out [list $o $c] }
        set i [expr {$c + 1}]
    }
    return $out
}
proc ld::one {text span re {body ""}} {
    set g [ld::groups $text $span $re $body]
    if {[llength $g] != 1} { error "expected one group /$re/ /$body/, found [llength $g]" }
    return [lindex $g 0]
}
# span of a timing table: cell -> pin -> timing (by timing_type) -> table group
proc ld::table {text cell pin ttype table} {
    set c [ld::one $text [list 0 [string length $text]] "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b"]
    set p [ld::one $text $c "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)\\s*\\x7b"]
    set t [ld::one $text $p {timing\s*\(\s*\)\s*\x7b} "timing_type\\s*:\\s*\"?$ttype\"?\\s*;"]
    return [ld::one $text $t "\\m$table\\s*\\(\[^)\]*\\)\\s*\\x7b"]
}
# the text inside values ( ... ) of a table span: {start end} of the contents
proc ld::values {text span} {
    lassign $span from to
    if {![regexp -start $from -indices {values\s*\(([^)]*)\)} $text m inner] || [lindex $m 1] > $to} { error "no values in table" }
    return $inner
}
proc ld::scale {text cell pin ttype table k} {
    lassign [ld::values $text [ld::table $text $cell $pin $ttype $table]] a b
    set inner [string range $text $a $b]
    set spans [regexp -all -inline -indices {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $inner]
    foreach sp [lreverse $spans] {
        lassign $sp x y
        set inner [string replace $inner $x $y [format %.6g [expr {[string range $inner $x $y] * $k}]]]
    }
    return [string replace $text $a $b $inner]
}
proc ld::swap {text cell pin t1 tab1 t2 tab2} {
    lassign [ld::values $text [ld::table $text $cell $pin $t1 $tab1]] a1 b1
    lassign [ld::values $text [ld::table $text $cell $pin $t2 $tab2]] a2 b2
    set v1 [string range $text $a1 $b1]; set v2 [string range $text $a2 $b2]
    # replace the later span first so the earlier indices stay valid
    if {$a1 > $a2} {
        set text [string replace $text $a1 $b1 $v2]; set text [string replace $text $a2 $b2 $v1]
    } else {
        set text [string replace $text $a2 $b2 $v1]; set text [string replace $text $a1 $b1 $v2]
    }
    return $text
}
# set a simple attribute of a pin (e.g. capacitance)
proc ld::pin_attr {text cell pin attr value} {
    set c [ld::one $text [list 0 [string length $text]] "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b"]
    lassign [ld::one $text $c "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)\\s*\\x7b"] o e
    # only the pin's own level: skip nested groups
    set i [expr {$o + 1}]
    while {$i < $e} {
        set nxt [string first ";" $text $i]
        set br [string first "\{" $text $i]
        if {$nxt < 0 || $nxt > $e} break
        if {$br >= 0 && $br < $nxt} { set i [expr {[ld::close $text $br] + 1}]; continue }
        set stmt [string range $text $i $nxt]
        if {[regexp -indices "^\\s*$attr\\s*:\\s*(\[^;\]+?)\\s*;" $stmt m v]} {
            lassign $v a b
            return [string replace $text [expr {$i + $a}] [expr {$i + $b}] $value]
        }
        set i [expr {$nxt + 1}]
    }
    error "no attribute $attr on pin $pin"
}
# each entry of a table through cmd (called with row index, column index and value; returns the
# new value): rows are the quoted strings of values ( ... )
proc ld::entries {text cell pin ttype table cmd} {
    lassign [ld::values $text [ld::table $text $cell $pin $ttype $table]] a b
    set inner [string range $text $a $b]
    set rows [regexp -all -inline -indices {"[^"]*"} $inner]
    set i [llength $rows]
    foreach r [lreverse $rows] {
        incr i -1
        lassign $r ra rb
        set row [string range $inner $ra $rb]
        set spans [regexp -all -inline -indices {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $row]
        set j [llength $spans]
        foreach sp [lreverse $spans] {
            incr j -1
            lassign $sp x y
            set row [string replace $row $x $y [format %.6g [{*}$cmd $i $j [string range $row $x $y]]]]
        }
        set inner [string replace $inner $ra $rb $row]
    }
    return [string replace $text $a $b $inner]
}
# set a library- or cell-level simple attribute (first match of `name : value ;` inside cell)
proc ld::cell_attr {text cell attr value} {
    lassign [ld::one $text [list 0 [string length $text]] "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b"] o e
    if {![regexp -start $o -indices "\\m$attr\\s*:\\s*(\[^;\]+?)\\s*;" $text m v] || [lindex $m 1] > $e} { error "no $attr in cell $cell" }
    lassign $v a b
    return [string replace $text $a $b $value]
}
