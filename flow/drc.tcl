# drc.tcl --gds F --top T --run_dir D [--max N] [--reuse]: the kit's KLayout DRC (run_drc.py,
# sign-off deck, density off, extra rules ON) on one GDS; counts the items of the report database
# (flow/lib/rdb_count.py, klayout.rdb) and prints
#   PASS drc <top>: N items (max M) ...   /   FAIL drc <top>: N items > M: rule (n), ...
# Exit 0 pass, 1 more items than --max, 2 usage/kit error or no report.
# --reuse counts the report already in D when it was made from the same GDS bytes and top cell
# (recorded in D/drc.stamp), instead of running the deck again (tests that try several --max).
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json
package require md5

set options {
    {gds.arg     ""  "GDS file"}
    {top.arg     ""  "top cell"}
    {run_dir.arg ""  "run folder (created)"}
    {max.arg     0   "largest item count that still passes"}
    {reuse           "count the existing report of the same GDS instead of re-running"}
}
set usage "drc.tcl --gds F --top T --run_dir D \[--max N\] \[--reuse\]"
# accept --opt as well as -opt
set argv [lmap a $argv {regsub {^--} $a -}]
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
foreach k {gds top run_dir} { if {$opt($k) eq ""} { wl::die "usage: $usage" } }
if {![string is integer -strict $opt(max)] || $opt(max) < 0} { wl::die "--max wants a count" }
set k [wl::kit]
set gds [file normalize $opt(gds)]
if {![file exists $gds]} { wl::die "drc: no GDS $gds" }
set dir [file normalize $opt(run_dir)]
file mkdir $dir
set t0 [clock milliseconds]
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set stampf [file join $dir drc.stamp]
set stamp "[md5::md5 -hex -file $gds] $opt(top)"
set dbs [glob -nocomplain -directory $dir *.lyrdb]
if {!$opt(reuse) || ![file exists $stampf] || [wl::readfile $stampf] ne $stamp || ![llength $dbs]} {
    # run_drc.py exits 1 when it finds violations: the verdict is read from the report. A run that
    # stopped before its closing line (seen once under load: KLayout gone during the second rule
    # table, a report of the first table only) is not counted: it is run once more, then refused.
    for {set try 0} {$try < 2} {incr try} {
        foreach f [glob -nocomplain -directory $dir *.lyrdb] { file delete $f }
        file delete $stampf
        set log [file join $dir run_drc.log]
        set rc [wl::run $log $py $k/libs.tech/klayout/tech/drc/run_drc.py \
            --path=$gds --topcell=$opt(top) --run_dir=$dir --no_density --density_thr=2]
        if {[string match "*Total DRC Run time*" [wl::readfile $log]]} break
        puts stderr "drc: run_drc.py stopped before its end (exit $rc; $log)"
    }
    if {$try == 2} { wl::die "drc: run_drc.py did not complete twice (see $log)" }
    set dbs [glob -nocomplain -directory $dir *.lyrdb]
    if {[llength $dbs]} { wl::writefile $stampf $stamp }
}
if {![llength $dbs]} { wl::die "drc: run_drc.py wrote no report in $dir (see run_drc.log)" }
set counted [exec $py [file join [file dirname [info script]] lib rdb_count.py] {*}$dbs]
set r [json::json2dict $counted]
set n [dict get $r count]
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
set rules [lrange [lmap {rule c} [dict get $r rules] {string cat "$rule ($c)"}] 0 4]
set ok [expr {$n <= $opt(max)}]
wl::verdict "drc $opt(top)" $ok [format "%d items %s %d (max); %s%s s" $n [expr {$ok ? "<=" : ">"}] \
    $opt(max) [expr {[llength $rules] ? "[join $rules {, }]; " : ""}] $secs]
exit [expr {$ok ? 0 : 1}]
