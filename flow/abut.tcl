#!/usr/bin/env tclsh
# Abutment DRC of the library: flow/abut.py builds, outside Magic, ONE array holding every cell
# named (default: every cell) with kit neighbours (inv_1, dfrbpq_1) on both sides and across both
# shared rails, in R0/MX rows and MY; the kit DRC deck (flow/drc.tcl, zero items) runs once on it,
# so a library of N cells costs one deck run, not N.
#   tclsh flow/abut.tcl [--run_dir D] [--build_only] [--array F] [cell ...]
# --build_only writes D/abut_array.gds and stops (to look at it, or to check a copy of it later);
# --array F checks F, an array abut.py wrote or a copy of one, instead of building.
# The array is read back before the deck runs: a missing or unreadable file, or one that lacks a
# cell named, stops here (exit 2, the message names it) rather than being checked as far as it reads.
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline

set options {
    {run_dir.arg ""  "run folder (default build/abut)"}
    {build_only      "write the array and stop"}
    {array.arg   ""  "check this array GDS instead of building one"}
}
set usage "abut.tcl ?options? ?cell ...?"
if {[catch {array set opt [cmdline::getoptions ::argv $options $usage]} msg]} { wl::die $msg }
if {$opt(build_only) && $opt(array) ne ""} { wl::die "abut: --build_only builds, --array checks: not both" }
set cells [expr {[llength $::argv] ? $::argv : [wl::cells]}]
if {![llength $cells]} { wl::die "abut.tcl: no cell in cells/" }
set k [wl::kit]
set dir [expr {$opt(run_dir) ne "" ? [file normalize $opt(run_dir)] : [wl::rundir abut]}]
file mkdir $dir
set py $::env(PYTHON_EXE)
set t0 [clock milliseconds]

# abut.py in a log; its `top` and `holds` lines, or stop with its message
proc abut_py {log args} {
    set rc [wl::run $log $::py [file join $wl::root flow abut.py] {*}$args]
    set txt [wl::readfile $log]
    if {$rc != 0} { wl::die "abut: [string trim $txt]" }
    regexp -line {^top (\S+)} $txt -> top
    set held {}
    foreach {- c n} [regexp -all -inline -line {^holds (\S+) (\d+)} $txt] { dict set held $c $n }
    return [list $top $held]
}

if {$opt(array) eq ""} {
    set gdss [lmap c $cells {
        set g [wl::view $c gds]
        if {![file exists $g]} { wl::die "abut: no GDS $g (run make export)" }
        set g
    }]
    set array [file join $dir abut_array.gds]
    set tpl [wl::template]
    abut_py [file join $dir abut.log] -rd cells=[join $cells ,] -rd gds=[join $gdss ,] \
        -rd kit_gds=[file join $k libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds] -rd out=$array \
        -rd height=[dict get $tpl height] -rd site=[dict get $tpl site_width]
    if {$opt(build_only)} { puts "abut: wrote $array"; exit 0 }
} else {
    set array [file normalize $opt(array)]
    if {![file isfile $array]} { wl::die "abut: no array GDS $array" }
}
lassign [abut_py [file join $dir abut_read.log] -rd array=$array] top held
set missing [lmap c $cells {expr {[dict exists $held $c] ? [continue] : $c}}]
if {[llength $missing]} { wl::die "abut: array $array holds no instance of [join $missing {, }]" }
set ninst [tcl::mathop::+ {*}[dict values $held]]

# the kit deck through the layout helper's checker: zero items
set rc [catch {exec -ignorestderr [info nameofexecutable] [file join $wl::root flow drc.tcl] \
    --gds $array --top $top --run_dir [file join $dir drc] --max 0 2>@1} out opts]
set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
regsub {\n?child process exited abnormally$} $out {} out
if {$code ni {0 1}} { wl::die "abut: drc.tcl failed ($code): $out" }
set detail [lindex [split [string trim $out] \n] end]
set ok [expr {$code == 0}]
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
set counts [join [lmap c $cells {string cat "$c ([dict get $held $c])"}] {, }]
wl::verdict abut $ok "cells $counts in an array of $ninst instances: $detail; ${secs} s in all"
exit [expr {$ok ? 0 : 1}]
