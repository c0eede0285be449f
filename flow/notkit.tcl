#!/usr/bin/env tclsh
# Not a kit cell: flow/notkit.py XORs Activ, GatPoly and Metal1 of every cell in the cell's GDS
# against every cell of sg13g2_stdcell.gds in all 8 orientations (bounding-box origins aligned).
# Fails if any kit cell is equal (all three XORs empty) in some orientation, and also if the nearest
# kit cell differs by less than --near of our shape area: a traced cell is "nearly equal", and a
# real redesign of a cell differs by far more (wl_etl2_1 vs its nearest kit cell: about 90 %).
#   tclsh flow/notkit.tcl [--gds F] [--run_dir D] <cell>
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline

set options {
    {gds.arg     ""  "GDS to check (default build/cells/<cell>/<cell>.gds)"}
    {run_dir.arg ""  "run folder (default build/notkit/<cell>)"}
    {near.arg    0.10 "fail when XOR area / our shape area is below this for some kit cell"}
}
set usage "notkit.tcl ?options? cell"
if {[catch {array set opt [cmdline::getoptions ::argv $options $usage]} msg]} { wl::die $msg }
if {[llength $::argv] != 1} { wl::die [cmdline::usage $options $usage] }
set cellname [lindex $::argv 0]
set k [wl::kit]
lassign [wl::cell_gds_and_dir notkit $cellname $opt(gds) $opt(run_dir)] gds dir
set log [file join $dir notkit.log]
set rc [wl::run $log $::env(PYTHON_EXE) [file join $wl::root flow notkit.py] -rd gds=$gds \
    -rd kit_gds=[file join $k libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]]
set out [wl::readfile $log]
if {$rc != 0} { wl::die "notkit.py failed ($rc): [string trim $out]" }

set equal {}; set nearest {}; set near {}
foreach line [split $out \n] {
    switch -- [lindex $line 0] {
        equal   { lappend equal [lrange $line 1 end] }
        nearest {
            lassign [lrange $line 1 end] mine kc orient xor area
            lappend nearest "$mine~$kc $orient XOR ${xor} um2 (of $area um2)"
            if {$area > 0 && $xor < $opt(near) * $area} { lappend near "$mine~$kc $orient XOR $xor of $area um2" }
        }
    }
}
if {![llength $nearest]} { wl::die "notkit.py compared nothing: $out" }
if {[llength $equal]} {
    set what [lsort -unique [lmap e $equal {lassign $e mine kc o; string cat "$mine turned $o = $kc"}]]
    wl::verdict notkit 0 "$gds copies kit cells: [join $what {; }]"
    exit 1
}
if {[llength $near]} {
    wl::verdict notkit 0 "$gds nearly copies kit cells (XOR below [expr {$opt(near)*100}] % of its area): [join $near {; }]"
    exit 1
}
wl::verdict notkit 1 "$cellname: no kit cell equal on Activ/GatPoly/Metal1 in 8 orientations;\
    nearest [join $nearest {; }]"
exit 0
