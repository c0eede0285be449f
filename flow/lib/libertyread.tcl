# A small Liberty reader: enough for the files flow/liberty.tcl writes (and the kit's), used by
# flow/verilog.tcl, flow/datasheet.tcl and the tests. A group becomes a dict
#   {type <name> args <list> attrs <dict name -> value> complex <list of {name args}> groups <list>}
# Values are unquoted strings; complex attributes (values, index_1, ...) keep their argument lists.
namespace eval lib {}

proc lib::read {file} {
    set fh [open $file]; set txt [::read $fh]; close $fh
    return [lib::parse $txt]
}

# Parse Liberty text; returns the list of top-level groups (usually one `library`).
proc lib::parse {txt} {
    regsub -all {/\*.*?\*/} $txt " " txt
    regsub -all {\\\n} $txt " " txt
    set toks [lib::tokens $txt]
    set i 0
    set out {}
    while {$i < [llength $toks]} { lappend out [lib::statement $toks i] }
    return [lmap s $out {expr {[dict get $s kind] eq "group" ? [dict get $s group] : [continue]}}]
}

# Tokens: quoted strings (kept with a leading \" marker), punctuation, words.
proc lib::tokens {txt} {
    set toks {}
    foreach {m q w p} [regexp -all -inline {"([^"]*)"|([^\s(){}:;,"]+)|([(){}:;,])} $txt] {
        if {$q ne "" || [string index $m 0] eq "\""} { lappend toks [list S $q] } \
        elseif {$w ne ""} { lappend toks [list W $w] } \
        else { lappend toks [list P $p] }
    }
    return $toks
}

proc lib::expect {toks iv p} {
    upvar 1 $iv i
    lassign [lindex $toks $i] k v
    if {$k ne "P" || $v ne $p} { error "liberty parse: expected '$p' at token $i, got '$v'" }
    incr i
}

proc lib::statement {toks iv} {
    upvar 1 $iv i
    lassign [lindex $toks $i] k name
    if {$k ne "W"} { error "liberty parse: expected a name at token $i, got '$name'" }
    incr i
    lassign [lindex $toks $i] k v
    if {$k eq "P" && $v eq ":"} {
        incr i
        set val {}
        while {[lindex $toks $i 0] ne "P" || [lindex $toks $i 1] ni {; \}}} {
            lappend val [lindex $toks $i 1]; incr i
        }
        if {[lindex $toks $i 1] eq ";"} { incr i }
        return [dict create kind attr name $name value [join $val " "]]
    }
    lib::expect $toks i (
    set args {}
    while {!([lindex $toks $i 0] eq "P" && [lindex $toks $i 1] eq ")")} {
        if {[lindex $toks $i 0] ne "P"} { lappend args [lindex $toks $i 1] }
        incr i
        if {$i >= [llength $toks]} { error "liberty parse: unclosed ( after $name" }
    }
    incr i
    if {[lindex $toks $i 1] eq "\{" && [lindex $toks $i 0] eq "P"} {
        incr i
        set g [dict create type $name args $args attrs {} complex {} groups {}]
        while {!([lindex $toks $i 0] eq "P" && [lindex $toks $i 1] eq "\}")} {
            if {$i >= [llength $toks]} { error "liberty parse: unclosed group $name ($args)" }
            set s [lib::statement $toks i]
            switch [dict get $s kind] {
                attr    { dict set g attrs [dict get $s name] [dict get $s value] }
                complex { dict lappend g complex [list [dict get $s name] [dict get $s args]] }
                group   { dict lappend g groups [dict get $s group] }
            }
        }
        incr i
        return [dict create kind group group $g]
    }
    if {[lindex $toks $i 1] eq ";"} { incr i }
    return [dict create kind complex name $name args $args]
}

# Child groups of g of a type (and optional first argument).
proc lib::groups {g type {arg *}} {
    set out {}
    foreach c [dict get $g groups] {
        if {[dict get $c type] eq $type && [string match $arg [lindex [dict get $c args] 0]]} { lappend out $c }
    }
    return $out
}
proc lib::group {g type {arg *}} { return [lindex [lib::groups $g $type $arg] 0] }
proc lib::attr {g name {default ""}} {
    if {[dict exists $g attrs $name]} { return [dict get $g attrs $name] }
    return $default
}
# Arguments of a complex attribute (values, index_1 ...) as one flat list of numbers.
proc lib::numbers {g name} {
    foreach c [dict get $g complex] {
        if {[lindex $c 0] eq $name} {
            set out {}
            foreach a [lindex $c 1] {
                foreach x [split [string map {, " "} $a]] { if {$x ne ""} { lappend out $x } }
            }
            return $out
        }
    }
    return {}
}
# A timing group of pin `pin` in cell `cell` by related pin and timing_type.
proc lib::timing {cellg pin related type} {
    set p [lib::group $cellg pin $pin]
    if {$p eq ""} { return "" }
    foreach t [lib::groups $p timing] {
        if {[lib::attr $t related_pin] eq $related && [lib::attr $t timing_type combinational] eq $type} { return $t }
    }
    return ""
}
# Value of a table (values) at row r, column c (0-based); a 1-D or scalar table has one row: r 0.
proc lib::cellvalue {table r c} {
    set rows {}
    foreach c0 [dict get $table complex] {
        if {[lindex $c0 0] eq "values"} { set rows [lindex $c0 1] }
    }
    set row [split [string map {, " "} [lindex $rows $r]]]
    set row [lmap x $row {expr {$x eq "" ? [continue] : $x}}]
    return [lindex $row $c]
}
