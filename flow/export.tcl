# export.tcl <cell>...: batch Magic on cells/<cell>/<cell>.mag writes build/cells/<cell>/
#   <cell>.gds        stream, prBoundary from FIXED_BBOX; texts on the ports only (see below)
#   <cell>.lef        abstract (lef write -nomaster -pinonly): CORE, site and symmetry from the
#                     template, pin direction/use from cells/<cell>/cell.tcl, rails as abutment pins
#   <cell>.lvs.spice  extracted netlist for LVS (ext2spice lvs: no parasitics)
#   <cell>.pex.spice  netlist of the extraction recipe (spec: extraction recipe; R+C), every figure's
#   <cell>.alt.spice  the other kind (C only), for the comparison's second table
#   <cell>.magic_drc.txt  Magic's own DRC (drc(full)) count and reasons
# Everything a cell needs is in its folder (the .mag and cell.tcl): a new cell is a new folder.
source [file join [file dirname [info script]] lib extraction.tcl]
package require cmdline

set usage "export.tcl <cell>..."
if {[catch {array set opt [cmdline::getoptions argv {} $usage]} msg]} { wl::die $msg }
if {![llength $argv]} { wl::die "usage: $usage" }
wl::kit
set tpl [wl::template]

# The Magic script, one per cell; %-placeholders are filled by [string map].
set magic_script {
set c "%CELL%"
set out "%OUT%"
load "%MAG%" -silent
select top cell
# the abstract's class/site/symmetry (template) and pin properties (cell.tcl)
property LEFclass CORE
property LEFsite %SITE%
property LEFsymmetry "X Y"
foreach {pin dir use} {%PINS%} {
    port $pin class $dir
    port $pin use $use
    if {$use in {power ground}} { port $pin shape abutment }
}
# Magic's own DRC
drc style drc(full)
drc check
drc catchup
set fh [open $out/$c.magic_drc.txt w]
puts $fh "count [drc list count total]"
foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes] $why" }
close $fh
lef write $out/$c.lef -nomaster -pinonly
# LVS netlist (extraction defaults; ext2spice lvs drops the parasitics); internal nets keep the
# names of the .mag's labels (C1, CKD, ...), as in the parasitic netlists
extract path $out
extract all
ext2spice lvs
ext2spice -o $out/$c.lvs.spice
# The stream carries text on the ports only, as the kit's cells do: Magic writes every label on a
# metal as that metal's text, and a block that merges the GDS would see the internal names as
# extra pins. Erase the labels that are no port from the cell in memory (the .mag keeps them),
# last, so that nothing else is made from the stripped cell.
set ports [lmap {pin dir use} {%PINS%} {set pin}]
proc cell_labels {} {
    select top cell
    select clear
    select area labels
    set l [lindex [what -list] 1]
    select clear
    return $l
}
set all [cell_labels]
foreach n [lsort -unique [lmap l $all {lindex $l 0}]] {
    if {$n in $ports} continue
    foreach _ [lsearch -all -index 0 $all $n] { findlabel $n; erase labels }
}
set left [lsort -unique [lmap l [cell_labels] {lindex $l 0}]]
if {$left ne [lsort $ports]} {
    puts "export: labels left $left, ports [lsort $ports]: no stream written"
    quit -noprompt
}
# stream: zero creation date (the modification date is fixed up by export.tcl)
gds nodatestamp yes
gds merge yes
gds write $out/$c.gds
quit -noprompt
}

# Magic stamps the GDS modification date with the clock: copy the (zero) creation date over it in
# the BGNLIB and BGNSTR records so the stream is the same on every run.
proc gds_fix_dates {f} {
    set fh [open $f rb]; set b [read $fh]; close $fh
    set o 0
    while {$o + 4 <= [string length $b]} {
        binary scan $b @${o}Sucu len type
        if {$len < 4} break
        if {($type == 1 || $type == 5) && $len == 28} {
            set b [string replace $b [expr {$o + 16}] [expr {$o + 27}] [string range $b [expr {$o + 4}] [expr {$o + 15}]]]
        }
        incr o $len
    }
    set fh [open $f wb]; puts -nonewline $fh $b; close $fh
}
set rc 0
foreach c $argv {
    set t0 [clock milliseconds]
    set def [wl::cell $c]
    set mag [file join [wl::celldir $c] $c.mag]
    if {![file exists $mag]} { wl::die "export: no layout $mag (run the cell's draw.tcl)" }
    # ext2spice reads <cell>.ext from the layout's own folder before the extract path: a leftover
    # from an extraction run there would silently replace the new netlists with an old layout's.
    foreach f [glob -nocomplain -directory [file dirname $mag] *.ext] { file delete $f }
    set out [wl::rundir cells $c]
    set pins {}
    dict for {p d} [dict get $def pins] { lappend pins $p [dict get $d direction] [dict get $d use] }
    set script [string map [list %CELL% $c %OUT% $out %MAG% [file rootname $mag] \
                                %SITE% [dict get $tpl site] %PINS% $pins] $magic_script]
    set sf [file join $out export.magic.tcl]
    wl::writefile $sf $script
    set log [file join $out export.log]
    set mrc [wl::magic $out $sf $log]
    set missing {}
    foreach kind {gds lef lvs} { if {![file exists [wl::view $c $kind]]} { lappend missing $kind } }
    if {$mrc != 0 || [llength $missing]} {
        puts "FAIL export $c: magic exit $mrc, missing [join $missing ,]; see $log"
        set rc 2
        continue
    }
    gds_fix_dates [wl::view $c gds]
    # the parasitic netlists: the recipe's own Magic session (its technology, flow/lib/extraction.tcl)
    if {[catch {wl::extract_cell [list "load [file rootname $mag]"] $c $out} msg]} {
        puts "FAIL export $c: $msg"
        set rc 2
        continue
    }
    set drc [wl::readfile [file join $out $c.magic_drc.txt]]
    regexp {count (\d+)} $drc -> ndrc
    puts [format "export %s: gds lef lvs pex alt in %s (%d ms); Magic DRC %d" $c $out \
              [expr {[clock milliseconds] - $t0}] $ndrc]
}
exit $rc
