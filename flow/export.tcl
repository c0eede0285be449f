# export.tcl <cell>...: batch Magic on cells/<cell>/<cell>.mag writes build/cells/<cell>/
#   <cell>.gds        stream, prBoundary from FIXED_BBOX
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
# stream: zero creation date (the modification date is fixed up by export.tcl)
gds nodatestamp yes
gds merge yes
gds write $out/$c.gds
lef write $out/$c.lef -nomaster -pinonly
# LVS netlist (extraction defaults; ext2spice lvs drops the parasitics)
extract path $out
extract all
ext2spice lvs
ext2spice -o $out/$c.lvs.spice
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
