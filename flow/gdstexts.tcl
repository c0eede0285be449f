# gdstexts.tcl --cell C [--gds F]: the texts of a cell's stream are its ports only, each on the
# kit's text pair of the port's metal, as the kit's cells carry them. A block that merges the GDS
# takes every text on a metal's text pair for a pin, and the kit's KLayout LVS does the same.
#   fails on: a text that is not a port of cells/<C>/cell.tcl (any cell of the stream, any
#   layer); a port text on another layer/purpose than the text pair of the pin's layer (cell.tcl
#   `layer`); a port without any text.
# The text pair of each metal is the kit LVS deck's `metalN_text = labels(L, D)`
# (rule_decks/layers_definitions.lvs): Metal1 8/25, Metal2 10/25, Metal3 30/25.
# gdstexts.tcl --kit: the rule against the kit's own cells: every text of sg13g2_stdcell.gds on a
# metal's layer lies on that metal's text pair (the kit's cells have Metal1 and Metal2 pins only).
# Texts come from flow/gdstexts.py (KLayout). Exit 0 pass, 1 fail, 2 usage or kit error.
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json

set options {
    {cell.arg "" "cell (its pins from cells/<cell>/cell.tcl)"}
    {gds.arg  "" "stream to check (default build/cells/<cell>/<cell>.gds)"}
    {kit         "check the rule against the kit's standard cells instead"}
}
set usage "gdstexts.tcl --cell C \[--gds F\] | --kit"
set argv [lmap a $argv {regsub {^--} $a -}]
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
if {!$opt(kit) && $opt(cell) eq ""} { wl::die "usage: $usage" }
set kit [wl::kit]

# metal name (lower case, as cell.tcl's layer lower-cased) -> {layer datatype} of its texts
proc text_pairs {kit} {
    set f [file join $kit libs.tech klayout tech lvs rule_decks layers_definitions.lvs]
    if {![file exists $f]} { wl::die "gdstexts: no $f (the kit's LVS layer definitions)" }
    set out {}
    foreach {- m l d} [regexp -all -inline -line {^\s*((?:top)?metal\d)_text\s*=\s*labels\((\d+),\s*(\d+)\)} [wl::readfile $f]] {
        dict set out $m [list $l $d]
    }
    if {![dict exists $out metal1]} { wl::die "gdstexts: no metal1_text in $f" }
    return $out
}

# every text of a stream: list of dicts cell layer datatype x y text
proc texts {gds} {
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec -ignorestderr $py [file join $wl::root flow gdstexts.py] $gds 2>@1} out]} {
        wl::die "gdstexts: gdstexts.py failed on $gds: $out"
    }
    return [json::json2dict [lindex [split [string trim $out] \n] end]]
}

set pairs [text_pairs $kit]
set layer_of {}
dict for {m p} $pairs { dict set layer_of [lindex $p 0] $m }
set bad {}

if {$opt(kit)} {
    set gds [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set all [texts $gds]
    set used {}
    foreach t $all {
        set p [list [dict get $t layer] [dict get $t datatype]]
        dict incr used [join $p /]
        if {![dict exists $layer_of [lindex $p 0]]} continue
        set m [dict get $layer_of [lindex $p 0]]
        if {$p ne [dict get $pairs $m]} { lappend bad "[dict get $t cell] [dict get $t text] on [join $p /], $m texts are [join [dict get $pairs $m] /]" }
    }
    set why [join [lmap {p n} $used {format "%s %d" $p $n}] ", "]
    set ok [wl::verdict "gdstexts kit" [expr {![llength $bad]}] \
        "[llength $all] texts in the kit's cells ($why); [expr {[llength $bad] ? [join [lrange $bad 0 2] {; }] : {every one on a metal lies on that metal's deck text pair}}]"]
    exit [expr {$ok ? 0 : 1}]
}

set c $opt(cell)
set def [wl::cell $c]
set gds [expr {$opt(gds) ne "" ? [file normalize $opt(gds)] : [wl::view $c gds]}]
if {![file exists $gds]} { wl::die "gdstexts: no GDS $gds (run make export)" }
# port -> the text pair of its layer
set want {}
dict for {p d} [dict get $def pins] {
    set m [string tolower [dict get $d layer]]
    if {![dict exists $pairs $m]} { wl::die "gdstexts: pin $p on [dict get $d layer]: the kit's deck names no text pair for it" }
    dict set want $p [dict get $pairs $m]
}
set seen {}
set all [texts $gds]
foreach t $all {
    set s [dict get $t text]
    set p [list [dict get $t layer] [dict get $t datatype]]
    set where "[dict get $t cell] '$s' on [join $p /] at ([dict get $t x], [dict get $t y])"
    if {![dict exists $want $s]} {
        lappend bad "$where: not a port of $c"
    } elseif {$p ne [dict get $want $s]} {
        lappend bad "$where: port on [dict get $def pins $s layer], its texts go on [join [dict get $want $s] /]"
    } else {
        dict set seen $s 1
    }
    puts "  $where"
}
foreach p [dict keys $want] {
    if {![dict exists $seen $p]} { lappend bad "port $p has no text on [join [dict get $want $p] /]" }
}
set ok [wl::verdict "gdstexts $c" [expr {![llength $bad]}] [expr {[llength $bad]
    ? "[llength $bad] problem(s): [join [lrange $bad 0 2] {; }]"
    : "[llength $all] texts, the ports [join [lsort [dict keys $want]] { }] only, each on its metal's text pair ([join [lmap p [lsort [dict keys $want]] {format "%s %s" $p [join [dict get $want $p] /]}] {, }])"}]]
exit [expr {$ok ? 0 : 1}]
