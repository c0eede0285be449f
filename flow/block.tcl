# The block flow (`make block`): a fresh ORFS run (Yosys, floorplan, place, CTS with hold repair,
# route, fill, GDS merge) of block/<design>/config.mk, the hold cells the flow inserted per register
# (flow/block_holdcells.tcl), then sign-off timing at the characterised corners (flow/block_sta.tcl)
# and DRC + LVS of the merged GDS (flow/block_signoff.tcl).
#   tclsh flow/block.tcl ?options? design
# Results under <run>/work (ORFS), <run>/holdcells.json, <run>/sta, <run>/signoff; exit 0 only when
# every stage passes. The config reads the checkout and the built views through WL_ROOT and
# WL_BUILD, exported here, so a copy of the block folder runs as well (-config).
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline

set options {
    {config.arg "" "ORFS design config (default block/<design>/config.mk)"}
    {run.arg    "" "run folder (default build/block/<design>)"}
    {stages.arg "orfs holdcells sta signoff" "stages to run, in this order"}
    {target.arg "" "ORFS make target (synth floorplan place cts route finish); runs the orfs stage only"}
    {kitonly      "bring-up only: a stand-in block of kit cells, no wordlatch views needed"}
}
set usage "?options? design"
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
if {[llength $argv] != 1} { wl::die [cmdline::usage $options $usage] }
set design [lindex $argv 0]
wl::kit
if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    wl::die "block: FLOW_HOME does not point at OpenROAD-flow-scripts/flow"
}
if {$opt(config) eq ""} { set opt(config) [file join $wl::root block $design config.mk] }
if {$opt(run) eq ""} { set opt(run) [wl::rundir block $design] }
file mkdir $opt(run)
set run [file normalize $opt(run)]
set config [file normalize $opt(config)]
if {![file exists $config]} { wl::die "block: no config $config" }
set results [file join $run work results ihp-sg13g2 $design base]
set odb [file join $results 6_final.odb]
# the result each ORFS target leaves; a target stops the run after the orfs stage
set products {synth 1_synth.odb floorplan 2_floorplan.odb place 3_place.odb cts 4_cts.odb
              route 5_route.odb finish 6_final.odb}
if {$opt(target) ne ""} {
    if {![dict exists $products $opt(target)]} {
        wl::die "block: unknown target $opt(target) ([dict keys $products])"
    }
    set opt(stages) orfs
}
set here [file dirname [file normalize [info script]]]
set tcl [info nameofexecutable]
set allok 1

# the views of our cells the config reads: built by `make lib`
if {!$opt(kitonly)} {
    set need {}
    foreach c [wl::cells] { lappend need [wl::view $c lef] [wl::view $c gds] }
    foreach c [dict get [wl::spec] characterised] {
        lappend need [file join $wl::build lib [dict get [wl::corner $c] lib].lib]
    }
    set missing [lmap f $need {expr {[file exists $f] ? [continue] : $f}}]
    if {[llength $missing]} { wl::die "block: run `make lib` first; missing $missing" }
}

# run a child checker, its lines to our output; returns its exit code
proc child {args} {
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    puts [regsub {\n?child process exited abnormally$} $out ""]
    if {!$rc} { return 0 }
    return [wl::exit_code $opts]
}

foreach stage $opt(stages) {
    set t0 [clock milliseconds]
    switch -- $stage {
        orfs {
            # always from scratch: the result must follow from the committed inputs alone
            file delete -force [file join $run work]
            set ::env(WL_ROOT) $wl::root
            set ::env(WL_BUILD) $wl::build
            set ::env(TMPDIR) /tmp
            set log [file join $run orfs.log]
            set rc [wl::run $log make -f [file join $::env(FLOW_HOME) Makefile] \
                DESIGN_CONFIG=$config WORK_HOME=[file join $run work] {*}$opt(target)]
            set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
            if {$opt(target) ne ""} {
                set product [file join $results [dict get $products $opt(target)]]
                set ok [expr {$rc == 0 && [file exists $product]}]
                wl::verdict orfs_$design $ok [format "make %s exit %d, %s %s (%.0f s); log %s" $opt(target) \
                    $rc [file tail $product] [expr {[file exists $product] ? "written" : "missing"}] $secs $log]
                if {!$ok} { set allok 0 }
                break
            }
            set drt [file join $run work reports ihp-sg13g2 $design base 5_route_drc.rpt]
            set nroute [expr {[file exists $drt] ? [regexp -all {violation type} [wl::readfile $drt]] : -1}]
            set ok [expr {$rc == 0 && [file exists $odb] && $nroute == 0}]
            wl::verdict orfs_$design $ok [format "make exit %d, %d detailed-route violations (%.0f s); log %s" \
                $rc $nroute $secs $log]
            if {!$ok} { set allok 0; break }
        }
        holdcells {
            set rc [child $tcl [file join $here block_holdcells.tcl] -results $results -run $run $design]
            puts [format "  (holdcells %.0f s)" [expr {([clock milliseconds] - $t0) / 1000.0}]]
            if {$rc != 0} { set allok 0 }
        }
        sta {
            set a [list -odb $odb -run [file join $run sta]]
            if {$opt(kitonly)} { lappend a -kitonly }
            set rc [child $tcl [file join $here block_sta.tcl] {*}$a $design]
            puts [format "  (sta %.0f s)" [expr {([clock milliseconds] - $t0) / 1000.0}]]
            if {$rc != 0} { set allok 0 }
        }
        signoff {
            set rc [child $tcl [file join $here block_signoff.tcl] -odb $odb -run [file join $run signoff] $design]
            puts [format "  (signoff %.0f s)" [expr {([clock milliseconds] - $t0) / 1000.0}]]
            if {$rc != 0} { set allok 0 }
        }
        default { wl::die "block: unknown stage $stage (orfs holdcells sta signoff)" }
    }
}
wl::verdict block_$design $allok "stages {$opt(stages)} in $run"
exit [expr {$allok ? 0 : 1}]
