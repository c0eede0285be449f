# lvs_klayout.tcl --cell C --gds F --cdl F --run_dir D: the kit's KLayout LVS (run_lvs.py, strict
# top-port mode) of a GDS against the hand-written CDL (M lines). run_lvs.py exits 0 on any result:
# the verdict is "Congratulations! Netlists match." in D/<cell>.log.
# Prints PASS/FAIL lvs-klayout <cell>; exit 0 match, 1 mismatch, 2 usage/kit error.
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline

set options {
    {cell.arg    ""  "top cell name"}
    {gds.arg     ""  "layout GDS"}
    {layout.arg  ""  "same as --gds"}
    {cdl.arg     ""  "reference CDL (M lines)"}
    {run_dir.arg ""  "run folder"}
    {mode.arg    flat "run_lvs.py run mode (flat, deep for blocks)"}
}
set usage "lvs_klayout.tcl --cell C --gds F --cdl F --run_dir D \[--mode deep\]"
set argv [lmap a $argv {regsub {^--} $a -}]
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
if {$opt(gds) eq ""} { set opt(gds) $opt(layout) }
foreach k {cell gds cdl run_dir} { if {$opt($k) eq ""} { wl::die "usage: $usage" } }
set k [wl::kit]
set c $opt(cell)
foreach f {gds cdl} {
    set $f [file normalize $opt($f)]
    if {![file exists [set $f]]} { wl::die "lvs-klayout: no [string toupper $f] [set $f]" }
}
set dir [file normalize $opt(run_dir)]
file mkdir $dir
set log [file join $dir $c.log]
file delete $log
set t0 [clock milliseconds]
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
wl::run [file join $dir run_lvs.log] $py $k/libs.tech/klayout/tech/lvs/run_lvs.py \
    --layout=$gds --netlist=$cdl --topcell=$c --run_dir=$dir --run_mode=$opt(mode)
if {![file exists $log]} { wl::die "lvs-klayout: run_lvs.py wrote no $log (see run_lvs.log)" }
set text [wl::readfile $log]
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
set ok [expr {[string match "*Congratulations! Netlists match.*" $text]
              && ![string match "*Netlists don't match*" $text]}]
if {$ok} {
    wl::verdict "lvs-klayout $c" 1 "Netlists match (strict top ports); $secs s"
} else {
    # log lines look like "date: Memory Usage (..K) : ERROR : text": keep the text
    set err [lmap l [lsearch -all -inline -regexp [split $text \n] {ERROR|Warning|mismatch}] {
        regsub {^.*?Memory Usage \([^)]*\) : } $l {}
    }]
    wl::verdict "lvs-klayout $c" 0 "[string range [join [lrange $err 0 2] { | }] 0 300]; see $log"
}
exit [expr {$ok ? 0 : 1}]
