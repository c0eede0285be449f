# The hold cells of a block: on each register's D path, the cells the flow inserted (instances
# that are not in the synthesized netlist 1_synth.odb), walked back from D to the driving register
# or port in the final database (flow/or/block_holdcells.tcl). The figure per stage is the count
# of inserted cells other than the port buffers (ORFS's input*/output*); hold repair names its
# cells hold*, and any other inserted cell counts as well. Target: at most one per stage.
#   tclsh flow/block_holdcells.tcl ?options? design
# Writes <run>/holdcells.json (total, per stage, cell types) and prints one verdict line; exit 0
# when every register's D path was traced (the count is a figure, not a gate).
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json::write

set options {
    {results.arg "" "ORFS results folder (default: the block's, build/block/<design>/work/results/...)"}
    {run.arg     "" "run folder for holdcells.json (default build/block/<design>)"}
}
set usage "?options? design"
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
if {[llength $argv] != 1} { wl::die [cmdline::usage $options $usage] }
set design [lindex $argv 0]
set target 1
if {$opt(run) eq ""} { set opt(run) [wl::rundir block $design] }
file mkdir $opt(run)
set run [file normalize $opt(run)]
if {$opt(results) eq ""} {
    set opt(results) [file join $wl::build block $design work results ihp-sg13g2 $design base]
}
set ::env(WL_SYNTH) [file normalize [file join $opt(results) 1_synth.odb]]
set ::env(WL_ODB)   [file normalize [file join $opt(results) 6_final.odb]]
foreach f [list $::env(WL_SYNTH) $::env(WL_ODB)] {
    if {![file exists $f]} { wl::die "block_holdcells: missing $f" }
}
set log [file join $run holdcells.log]
set rc [wl::run $log openroad -no_init -exit \
    [file join [file dirname [file normalize [info script]]] or block_holdcells.tcl]]

# one entry per register: its cells from the source to D, each with its kind
proc kind {name} {
    if {[string match hold* $name]} { return hold }
    if {[regexp {^(input|output)\d+$} $name]} { return port }
    return other
}
set stages {}; set errors {}; set untraced {}; set masters [dict create]
set total 0; set most 0; set holdtotal -1
foreach line [split [wl::readfile $log] \n] {
    if {[string match "WL reg *" $line]} {
        lassign [lrange $line 2 end] reg master src skind cells
        set n 0
        set cj {}
        foreach c $cells {
            lassign $c cname cmaster
            set k [kind $cname]
            if {$k ne "port"} { incr n; dict incr masters $cmaster }
            lappend cj [json::write object name [json::write string $cname] \
                master [json::write string $cmaster] kind [json::write string $k]]
        }
        if {$skind eq "none"} { lappend untraced $reg }
        incr total $n
        set most [expr {max($most, $n)}]
        lappend stages [list $reg $n] [json::write object register [json::write string $reg] \
            master [json::write string $master] source [json::write string $src] \
            source_kind [json::write string $skind] hold_cells $n cells [json::write array {*}$cj]]
    } elseif {[regexp {^WL hold_total (\d+)} $line -> h]} {
        set holdtotal $h
    } elseif {[string match "WL error *" $line]} {
        lappend errors [string range $line 9 end]
    }
}
set mj {}
foreach m [lsort [dict keys $masters]] { lappend mj $m [dict get $masters $m] }
wl::writefile [file join $run holdcells.json] [json::write object \
    design [json::write string $design] target_per_stage $target total $total \
    max_per_stage $most hold_named_in_block $holdtotal \
    masters [json::write object {*}$mj] \
    stages [json::write array {*}[lmap {k v} $stages {set v}]]]\n

set ok [expr {$rc == 0 && [llength $stages] > 0 && ![llength $errors] && ![llength $untraced]}]
set per [join [lmap {k v} $stages {join $k " "}] ", "]
wl::verdict holdcells_$design $ok [format "hold cells per stage %s; total %d, at most %d per stage (target %d), %s hold* cells in the block; types {%s}%s; %s" \
    $per $total $most $target $holdtotal $mj \
    [expr {$rc || [llength $errors] || [llength $untraced] || ![llength $stages] ?
        " (openroad exit $rc, errors {$errors}, untraced {$untraced}, [llength $stages] registers)" : ""}] \
    [file join $run holdcells.json]]
exit [expr {$ok ? 0 : 1}]
