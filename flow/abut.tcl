#!/usr/bin/env tclsh
# Abutment DRC of one cell: flow/abut.py builds, outside Magic, an array of the cell's GDS with kit
# neighbours (inv_1, dfrbpq_1) on both sides and across both shared rails, in R0/MX rows and MY;
# then the kit DRC deck (flow/drc.tcl, zero items) runs on it.
#   tclsh flow/abut.tcl [--gds F] [--run_dir D] [--shift_x UM --shift_y UM] [--probe UM] <cell>
# --shift_* moves one cell instance (damaged placement); --probe adds a kit-style neighbour with a
# tie contact UM from the shared VDD rail centre (just-past cases of Cnt.b across the rail).
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline

set options {
    {gds.arg     ""  "cell GDS (default build/cells/<cell>/<cell>.gds)"}
    {run_dir.arg ""  "run folder (default build/abut/<cell>)"}
    {shift_x.arg 0   "move one cell instance by this x (um)"}
    {shift_y.arg 0   "move one cell instance by this y (um)"}
    {probe.arg   0   "add the rail-contact probe at this distance (um), 0 = none"}
}
set usage "abut.tcl ?options? cell"
if {[catch {array set opt [cmdline::getoptions ::argv $options $usage]} msg]} { wl::die $msg }
if {[llength $::argv] != 1} { wl::die [cmdline::usage $options $usage] }
set cellname [lindex $::argv 0]
set k [wl::kit]
lassign [wl::cell_gds_and_dir abut $cellname $opt(gds) $opt(run_dir)] gds dir
set tpl [wl::template]
set kitgds [file join $k libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set array [file join $dir abut_$cellname.gds]
set py $::env(PYTHON_EXE)

set t0 [clock milliseconds]
set rc [wl::run [file join $dir abut.log] $py [file join $wl::root flow abut.py] \
    -rd cell=$cellname -rd gds=$gds -rd kit_gds=$kitgds -rd out=$array \
    -rd height=[dict get $tpl height] -rd site=[dict get $tpl site_width] \
    -rd shift_x=$opt(shift_x) -rd shift_y=$opt(shift_y) -rd probe=$opt(probe)]
set log [wl::readfile [file join $dir abut.log]]
if {$rc != 0} { wl::die "abut.py failed ($rc): [string trim $log]" }
regexp -line {^top (\S+)} $log -> top
regexp -line {^cell .*instances (\d+)} $log -> ninst

# the kit deck through the layout helper's checker: zero items
set rc [catch {exec -ignorestderr [info nameofexecutable] [file join $wl::root flow drc.tcl] \
    --gds $array --top $top --run_dir [file join $dir drc] --max 0 2>@1} out opts]
set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
regsub {\n?child process exited abnormally$} $out {} out
if {$code ni {0 1}} { wl::die "drc.tcl failed ($code): $out" }
set detail [lindex [split [string trim $out] \n] end]
set ok [expr {$code == 0}]
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
wl::verdict abut $ok "$cellname, array of $ninst instances: $detail; ${secs} s in all"
exit [expr {$ok ? 0 : 1}]
