# Case netlists for the extractor cross-check (tests/t_16_xext.tcl, flow/xext.tcl). Source after
# tests/lib.tcl. A case is a copy of a recipe netlist (its devices, resistors and net pieces) whose
# capacitors are kpex's, mapped onto the recipe's nets through the pairs xext.tcl found; so every
# net agrees exactly, and one net can then be moved by a known amount:
#   xcase::write <recipe> <kpex> <pairs.json> <out> [net delta_fF] [cut]
# delta > 0 adds a capacitor from a piece of <net> to VSS; delta < 0 takes |delta| off the net's
# capacitors to VSS (largest first). cut 1: one device terminal of <net> moved to a new net
# XEXTCUT (the netlists then no longer pair).
package require json
namespace eval xcase {}

proc xcase::key {n} { return [string trimright [string toupper [string map {\\ ""} [lindex [split $n .] 0]]] #] }

proc xcase::write {recipe kpex pairs out {net ""} {delta 0.0} {cut 0}} {
    # recipe lines, continuation lines joined; the pieces of each net (X and R lines)
    set lines {}
    foreach l [split [wl::readfile $recipe] \n] {
        if {[string match +* $l] && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    set piece {}
    foreach l $lines {
        if {[regexp -nocase {^r\S*\s+(\S+)\s+(\S+)} $l -> a b]} { set nodes [list $a $b]
        } elseif {[regexp -nocase {^x} $l]} { set nodes [lmap w [lrange $l 1 end] {expr {[string first = $w] < 0 ? $w : [break]}}]; set nodes [lrange $nodes 0 end-1]
        } else continue
        foreach n $nodes { if {![dict exists $piece [xcase::key $n]]} { dict set piece [xcase::key $n] $n } }
    }
    set map {}
    foreach p [dict get [json::json2dict [wl::readfile $pairs]] pairs] { dict set map [xcase::key [lindex $p 1]] [xcase::key [lindex $p 0]] }
    set node {apply {{piece map n} {
        set k [xcase::key $n]
        if {[string toupper $n] in {0 GND VSUBS}} { set k VSS } elseif {[dict exists $map $k]} { set k [dict get $map $k] } else { error "kpex net $n has no pair" }
        return [expr {[dict exists $piece $k] ? [dict get $piece $k] : $k}]
    }}}
    # kpex's capacitors on the recipe's pieces, in fF
    set caps {}
    foreach l [split [wl::readfile $kpex] \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        regexp -nocase {^([-+0-9.eE]+)(f?)$} $v -> x f
        lappend caps [list [{*}$node $piece $map $a] [{*}$node $piece $map $b] [expr {$f eq "" ? $x * 1e15 : $x}]]
    }
    set nk [xcase::key $net]
    set vss [dict get $piece VSS]
    if {$net ne "" && $delta > 0} {
        lappend caps [list [dict get $piece $nk] $vss $delta]
    } elseif {$net ne "" && $delta < 0} {
        set left [expr {-$delta}]
        set i 0
        set idx [lsort -real -decreasing -index 1 [lmap c $caps {
            incr i; lassign $c a b v
            expr {[lsort [list [xcase::key $a] [xcase::key $b]]] eq [lsort [list $nk VSS]] ? [list [expr {$i - 1}] $v] : [continue]}
        }]]
        foreach e $idx {
            lassign $e i v
            set take [expr {min($v, $left)}]
            lset caps $i 2 [expr {$v - $take}]
            set left [expr {$left - $take}]
        }
        if {$left > 1e-9} { error "net $net has [expr {-$delta - $left}] fF to VSS, less than [expr {-$delta}]" }
    }
    set out_l {}; set k 0; set cutdone 0
    foreach l $lines {
        if {[regexp -nocase {^c} $l]} continue
        if {$cut && !$cutdone && [regexp -nocase {^x} $l]} {
            set w [split $l " "]
            set j [lsearch -exact [lmap n $w {xcase::key $n}] $nk]
            if {$j > 0} { lset w $j XEXTCUT; set l [join $w " "]; set cutdone 1 }
        }
        if {[regexp -nocase {^\.ends} $l]} {
            foreach c $caps { lappend out_l [format "Cx%d %s %s %.6ff" [incr k] {*}$c] }
        }
        lappend out_l $l
    }
    if {$cut && !$cutdone} { error "no device terminal on net $net to cut" }
    wl::writefile $out [join $out_l \n]\n
    return $out
}
