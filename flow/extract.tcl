# extract.tcl --gds <file> --cell <name> [--run_dir D]: a cell read from a GDS (a kit cell, or a
# cell of ours as streamed) extracted with the recipe of every figure (flow/magic/extract.tcl):
# D/<cell>.pex.spice (the recipe's kind) and D/<cell>.alt.spice (the other kind). Default D:
# build/extract/<cell>.
source [file join [file dirname [info script]] lib extraction.tcl]
package require cmdline
set usage "extract.tcl --gds <file> --cell <name> \[--run_dir D\]"
if {[catch {array set A [cmdline::getoptions argv {
    {gds.arg "" "GDS file"} {cell.arg "" "cell name"} {run_dir.arg "" "run folder"}} $usage]} msg]} { wl::die $msg }
if {$A(gds) eq "" || $A(cell) eq ""} { wl::die "usage: $usage" }
wl::kit
if {![file exists $A(gds)]} { wl::die "no GDS $A(gds)" }
set dir [expr {$A(run_dir) eq "" ? [wl::rundir extract $A(cell)] : [file normalize $A(run_dir)]}]
if {[catch {wl::extract_gds $A(gds) $A(cell) $dir} files]} { wl::die $files }
puts "extract $A(cell): [join $files { }]"
