# A small Liberty reader for the independent re-simulation bench (flow/resim.tcl).
# lp::parse text -> group node; a node is a dict:
#   type (e.g. cell), args (list), attrs (dict name -> value, simple attributes),
#   complex (list of {name args}), groups (list of nodes)
# plus table lookup with bilinear interpolation on the template's variables.
namespace eval lp {}

proc lp::tokens {text} {
    # comments out, line continuations joined
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\\\n} $text " " text
    set toks {}
    set re {\s*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)}
    set i 0
    set n [string length $text]
    while {[regexp -start $i -indices $re $text all tok]} {
        lassign $tok a b
        set t [string range $text $a $b]
        if {[string index $t 0] eq "\""} { set t [list str [string range $t 1 end-1]] } else { set t [list sym $t] }
        lappend toks $t
        set i [expr {[lindex $all 1] + 1}]
        if {$i >= $n} break
    }
    return $toks
}

proc lp::parse {text} {
    variable T [lp::tokens $text]
    variable P 0
    set root [lp::stmt]
    return $root
}

proc lp::peek {} { variable T; variable P; return [lindex $T $P] }
proc lp::next {} { variable T; variable P; set t [lindex $T $P]; incr P; return $t }
proc lp::expect {s} {
    set t [lp::next]
    if {[lindex $t 1] ne $s} { error "Liberty parse: expected '$s', got '[lindex $t 1]' (token [set lp::P])" }
}

# one statement: returns {attr name value} | {complex name args} | {group node}
proc lp::stmt {} {
    set name [lindex [lp::next] 1]
    set t [lp::next]
    if {[lindex $t 1] eq ":" && [lindex $t 0] eq "sym"} {
        set v {}
        while {[lindex [lp::peek] 1] ne ";" || [lindex [lp::peek] 0] eq "str"} {
            set t [lp::peek]
            if {[lindex $t 1] eq "\}" && [lindex $t 0] eq "sym"} break
            lappend v [lindex [lp::next] 1]
        }
        if {[lindex [lp::peek] 1] eq ";"} { lp::next }
        return [list attr $name [join $v " "]]
    }
    if {[lindex $t 1] ne "("} { error "Liberty parse: unexpected '[lindex $t 1]' after $name" }
    set args {}
    while {1} {
        set t [lp::next]
        if {[lindex $t 0] eq "sym" && [lindex $t 1] eq ")"} break
        if {[lindex $t 0] eq "sym" && [lindex $t 1] eq ","} continue
        lappend args [lindex $t 1]
    }
    set t [lp::peek]
    if {[lindex $t 0] eq "sym" && [lindex $t 1] eq "\{"} {
        lp::next
        set node [dict create type $name args $args attrs {} complex {} groups {}]
        while {!([lindex [lp::peek] 0] eq "sym" && [lindex [lp::peek] 1] eq "\}")} {
            if {[lp::peek] eq ""} { error "Liberty parse: end of file inside $name ($args)" }
            set s [lp::stmt]
            switch -- [lindex $s 0] {
                attr    { dict set node attrs [lindex $s 1] [lindex $s 2] }
                complex { dict lappend node complex [lrange $s 1 2] }
                group   { dict lappend node groups [lindex $s 1] }
            }
        }
        lp::next
        return [list group $node]
    }
    if {[lindex $t 1] eq ";"} { lp::next }
    return [list complex $name $args]
}

proc lp::load {file} {
    set fh [open $file]; set txt [::read $fh]; close $fh
    set s [lp::parse $txt]
    if {[lindex $s 0] ne "group" || [dict get [lindex $s 1] type] ne "library"} { error "$file: not a Liberty library" }
    return [lindex $s 1]
}

# child groups of a node by type (and first argument, when given)
proc lp::groups {node type {arg *}} {
    set out {}
    foreach g [dict get $node groups] {
        if {[dict get $g type] eq $type && [string match $arg [lindex [dict get $g args] 0]]} { lappend out $g }
    }
    return $out
}
proc lp::group {node type {arg *}} {
    set g [lp::groups $node $type $arg]
    if {[llength $g] == 0} { return "" }
    return [lindex $g 0]
}
proc lp::attr {node name {default ""}} {
    if {$node ne "" && [dict exists $node attrs $name]} { return [string trim [dict get $node attrs $name] "\""] }
    return $default
}
proc lp::complex {node name} {
    foreach c [dict get $node complex] { if {[lindex $c 0] eq $name} { return [lindex $c 1] } }
    return ""
}
proc lp::numbers {args} {
    set out {}
    foreach a $args { foreach x [split $a ", "] { if {$x ne ""} { lappend out $x } } }
    return $out
}

# A table group -> dict vars {v1 v2} idx1 idx2 values (list of rows). Scalar tables: vars {}.
proc lp::table {lib tg} {
    set tmpl [lindex [dict get $tg args] 0]
    set vars {}; set i1 {}; set i2 {}
    if {$tmpl ne "scalar"} {
        set t ""
        foreach tt {lu_table_template power_lut_template} {
            if {[set t [lp::group $lib $tt $tmpl]] ne ""} break
        }
        if {$t eq ""} { error "no template $tmpl" }
        foreach v {variable_1 variable_2} { if {[lp::attr $t $v] ne ""} { lappend vars [lp::attr $t $v] } }
        set i1 [lp::numbers {*}[lp::complex $t index_1]]
        set i2 [lp::numbers {*}[lp::complex $t index_2]]
    }
    if {[lp::complex $tg index_1] ne ""} { set i1 [lp::numbers {*}[lp::complex $tg index_1]] }
    if {[lp::complex $tg index_2] ne ""} { set i2 [lp::numbers {*}[lp::complex $tg index_2]] }
    set rows [lmap r [lp::complex $tg values] {lp::numbers $r}]
    return [dict create vars $vars idx1 $i1 idx2 $i2 values $rows]
}

# Bilinear interpolation (linear extrapolation outside) of a table at named variable values:
# at is a dict variable-name -> value (e.g. input_net_transition 0.13 total_output_net_capacitance 0.03).
proc lp::interp {tab at} {
    set vars [dict get $tab vars]
    set rows [dict get $tab values]
    if {[llength $vars] == 0} { return [lindex $rows 0 0] }
    set x [dict get $at [lindex $vars 0]]
    lassign [lp::bracket [dict get $tab idx1] $x] i fx
    if {[llength $vars] == 1} {
        set r [lindex $rows 0]
        return [expr {[lindex $r $i] * (1 - $fx) + [lindex $r $i+1] * $fx}]
    }
    set y [dict get $at [lindex $vars 1]]
    lassign [lp::bracket [dict get $tab idx2] $y] j fy
    set v00 [lindex $rows $i $j]; set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]; set v11 [lindex $rows $i+1 $j+1]
    return [expr {$v00 * (1 - $fx) * (1 - $fy) + $v01 * (1 - $fx) * $fy + $v10 * $fx * (1 - $fy) + $v11 * $fx * $fy}]
}
proc lp::bracket {idx x} {
    set n [llength $idx]
    set i 0
    while {$i < $n - 2 && $x > [lindex $idx $i+1]} { incr i }
    set a [lindex $idx $i]; set b [lindex $idx $i+1]
    return [list $i [expr {($x - $a) / double($b - $a)}]]
}
