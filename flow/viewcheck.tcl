#!/usr/bin/env tclsh
# Committed Verilog and datasheets vs the regenerated ones (the Liberty has flow/libcheck.tcl, the
# LEF flow/lefcheck.tcl):
#  view_verilog            the committed Verilog equals the regenerated one byte for byte (both are
#                          written by flow/verilog.tcl: any difference is a change of the model);
#  view_datasheet_text     each cell's committed datasheet has the regenerated one's lines, each line
#                          equal with its numbers left out (words, spacing, the netlist's md5);
#  view_datasheet_figures  every number of the committed datasheet within max(1 % of the regenerated
#                          one, floor) of it, as flow/libcheck.tcl holds the Liberty: the floor is
#                          0.5 ps for a time (a number in ps or ns), 1e-9 for anything else;
#  view_datasheet_picture  the committed layout picture (<cell>.png) equals the regenerated one.
# A number's unit is the word right after it (numbers, '/' and '-' skipped), else the "(unit)"
# closing the first cell of its table row ("| CLK->Q rise / fall (ps) | 296 / 291 |").
#   tclsh flow/viewcheck.tcl [--build DIR] [--views DIR] [cells]
# DIR holds verilog/wordlatch.v and datasheets/<cell>.md, .png (defaults build/ and views/).
# Exit 0 all parts pass, 1 a part fails, 2 no regenerated view (run make lib) or bad usage.
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require md5

set options {
    {build.arg "" "folder of the regenerated views (default build/)"}
    {views.arg "" "folder of the committed views (default views/)"}
}
set usage "viewcheck.tcl ?--build DIR? ?--views DIR? ?cells?"
if {[catch {array set opt [cmdline::getoptions ::argv $options $usage]} msg]} { wl::die $msg }
set build [file normalize [expr {$opt(build) ne "" ? $opt(build) : $wl::build}]]
set views [file normalize [expr {$opt(views) ne "" ? $opt(views) : [file join $wl::root views]}]]
set cells [expr {[llength $::argv] ? $::argv : [wl::cells]}]

# floors in the figure's own unit; any other unit: 1e-9
set FLOOR {ps 0.5 ns 0.0005}
set NUM {^-?[0-9]+(\.[0-9]+)?$}

# The line with every number replaced by '#' (the text the numbers sit in) and its numbers, each
# as {value unit}. Words are runs of letters, digits and '_' with inner dots ("wl_etl2_1.pex.spice",
# "0.0966"), and '%'; a word of digits is a number, with the '-' before it when that '-' starts the
# line or follows a space, '(' or '|' ("-40 C", not the 80 of "20-80"). Its unit is the next word
# (with a "/word" glued to it: "ns/pF") when only spaces, '/', '-' and numbers stand between them,
# else, in a table row past its first cell, the row's unit.
proc figures {line} {
    set row [string match |* [string trim $line]]
    set rowunit ""
    if {$row} { regexp {^\s*\|([^|]*)\|} $line -> head; regexp {\(([^()]+)\)\s*$} $head -> rowunit }
    set spans [regexp -all -indices -inline {[A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)*|%} $line]
    set words [lmap s $spans {string range $line {*}$s}]
    set nums {}; set text ""; set at 0
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] a b
        if {![regexp $::NUM [lindex $words $i]]} continue
        if {$a > 0 && [string index $line $a-1] eq "-" && ($a == 1 || [string index $line $a-2] in {" " ( |})} {
            incr a -1
        }
        set unit ""
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            set w [lindex $words $j]
            set gap [string range $line [expr {[lindex $spans $j-1 1] + 1}] [expr {[lindex $spans $j 0] - 1}]]
            if {![regexp {^[\s/-]*$} $gap]} break
            if {[regexp $::NUM $w]} continue
            set unit $w
            # a compound unit ("ns/pF") is no time
            if {[regexp -start [expr {[lindex $spans $j 1] + 1}] {\A/[A-Za-z]+} $line per]} { append unit $per }
            break
        }
        if {$unit eq "" && $row && [regexp -all {\|} [string range $line 0 $a]] > 1} { set unit $rowunit }
        lappend nums [list [string range $line $a $b] $unit]
        append text [string range $line $at $a-1] #
        set at [expr {$b + 1}]
    }
    append text [string range $line $at end]
    return [list $text $nums]
}

set failed {}
proc part {name good detail} {
    global failed
    if {![wl::verdict $name $good $detail]} { lappend failed $name }
}
proc first {l} { return "[llength $l] items, first: [join [lrange $l 0 2] {; }]" }

# --- Verilog: byte for byte
set rv [file join $build verilog wordlatch.v]
set cv [file join $views verilog wordlatch.v]
if {![file exists $rv]} { wl::die "viewcheck: no regenerated Verilog $rv (make lib)" }
if {![file exists $cv]} {
    part view_verilog 0 "no committed Verilog $cv"
} else {
    set a [wl::readfile $rv]; set b [wl::readfile $cv]
    if {$a eq $b} {
        part view_verilog 1 "[file tail $cv] equals the regenerated one ([string length $a] characters)"
    } else {
        set la [split $a \n]; set lb [split $b \n]
        for {set i 0} {$i < max([llength $la], [llength $lb]) && [lindex $la $i] eq [lindex $lb $i]} {incr i} {}
        part view_verilog 0 "[file tail $cv] differs from the regenerated one, first at line [expr {$i + 1}]: committed '[string trim [lindex $lb $i]]', regenerated '[string trim [lindex $la $i]]'"
    }
}

# --- datasheets
set text {}; set figs {}; set pics {}; set nfig 0; set worst {0 ""}
foreach c $cells {
    set rm [file join $build datasheets $c.md]
    set cm [file join $views datasheets $c.md]
    if {![file exists $rm]} { wl::die "viewcheck: no regenerated datasheet $rm (make lib)" }
    if {![file exists $cm]} { lappend text "$c: no committed datasheet $cm"; continue }
    set rl [split [string trimright [wl::readfile $rm] \n] \n]
    set cl [split [string trimright [wl::readfile $cm] \n] \n]
    # lines pair by position: after a line added or removed only the first difference is reported
    set shift [expr {[llength $rl] != [llength $cl]}]
    if {$shift} { lappend text "$c.md: [llength $cl] lines, regenerated [llength $rl]" }
    for {set i 0} {$i < min([llength $rl], [llength $cl])} {incr i} {
        lassign [figures [lindex $rl $i]] rt rn
        lassign [figures [lindex $cl $i]] ct cn
        if {$rt ne $ct} {
            lappend text "$c.md line [expr {$i + 1}]: committed '[string trim [lindex $cl $i]]', regenerated '[string trim [lindex $rl $i]]'"
            if {$shift} break
            continue
        }
        foreach r $rn k $cn {
            lassign $r x unit
            set y [lindex $k 0]
            incr nfig
            set floor [expr {[dict exists $FLOOR $unit] ? [dict get $FLOOR $unit] : 1e-9}]
            set tol [expr {max(0.01 * abs($x), $floor)}]
            set err [expr {abs($y - $x)}]
            if {$err / $tol > [lindex $worst 0]} {
                set worst [list [expr {$err / $tol}] "$c.md line [expr {$i + 1}]: $y $unit (regenerated $x)"]
            }
            if {$err > $tol} {
                lappend figs [format "%s.md line %d: %s %s committed, %s regenerated (%+.2f %%, tolerance %.3g %s)" \
                    $c [expr {$i + 1}] $y $unit $x [expr {$x != 0 ? 100.0 * ($y - $x) / abs($x) : 0}] $tol $unit]
            }
        }
    }
    set rp [file join $build datasheets $c.png]
    set cp [file join $views datasheets $c.png]
    if {![file exists $rp]} { wl::die "viewcheck: no regenerated picture $rp (make lib)" }
    if {![file exists $cp]} {
        lappend pics "$c: no committed picture $cp"
    } elseif {[md5::md5 -hex -file $rp] ne [md5::md5 -hex -file $cp]} {
        lappend pics "$c.png: differs from the regenerated one ([file size $cp] bytes, regenerated [file size $rp])"
    }
}
part view_datasheet_text [expr {![llength $text]}] \
    [expr {[llength $text] ? [first $text] : "[llength $cells] datasheet(s), every line equal but for its numbers"}]
part view_datasheet_figures [expr {![llength $figs]}] [expr {[llength $figs] ? [first $figs] : \
    [expr {[lindex $worst 0] == 0 ? "$nfig numbers, all equal" : \
        [format "%d numbers within tolerance; closest to its limit: %s at %.0f %% of it" $nfig \
            [lindex $worst 1] [expr {100 * [lindex $worst 0]}]]}]}]
part view_datasheet_picture [expr {![llength $pics]}] \
    [expr {[llength $pics] ? [first $pics] : "[llength $cells] picture(s) equal to the regenerated ones"}]
set ok [expr {![llength $failed]}]
wl::verdict viewcheck $ok [expr {$ok ? "committed Verilog and datasheets match the regenerated ones" : \
    "committed views differ: $failed"}]
exit [expr {$ok ? 0 : 1}]
