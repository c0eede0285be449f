# The test runner: runs every tests/t_*.tcl in its own process, up to nproc at once, started in name
# order (t_9* last, after all the others have finished), collects the PASS/FAIL lines and ends with
# `N passed, N failed`. Each file runs holding one slot of a pool of nproc (flow/lib/slot.sh;
# wl::parallel runs a file's jobs on its slot and on free ones), so the files and the jobs they
# start together never keep more than nproc tools busy; a file started may wait in slot.sh. Each
# file's wall and CPU time (user + system, its children included, by GNU time) is printed when it
# ends, the total before the count. Every check's result goes to
# build/tests/results.json (write_results), written before the t_9* files start (they read it:
# flow/brief_check.tcl) and again at the end with theirs.
source [file join [file dirname [info script]] .. flow lib wl.tcl]
source [file join [file dirname [info script]] misses.tcl]
package require json::write
# nokit: no test runs against a kit that is not installed or not known
wl::kit
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain [file join $here t_*.tcl]]]
if {[info exists ::env(WL_TESTS)]} {
    set files [lmap f $files {expr {[string match $::env(WL_TESTS) [file tail $f]] ? $f : [continue]}}]
}
# t_9* files read what the others write (e.g. the open-figures check): they start only after every
# other file has finished
set final [lmap f $files {expr {[string match t_9* [file tail $f]] ? $f : [continue]}}]
set files [lmap f $files {expr {[string match t_9* [file tail $f]] ? [continue] : $f}}]
file delete [file join [wl::rundir tests] count]
set ncpu [exec nproc]
set ::env(WL_POOL) [wl::pool [wl::rundir tests slots] $ncpu]
unset -nocomplain ::env(WL_SLOT)
# GNU time (Debian package `time`, installed by .ci/run); without it the files run untimed
set timer [expr {[file executable /usr/bin/time] ? "/usr/bin/time" : ""}]
set timedir [wl::rundir tests times]
set t0 [clock milliseconds]
set cpu_total 0.0
set passed 0; set failed 0
set queue $files
array set out {}
set running 0
# per test file (name without .tcl): {PASS|FAIL text ...} in the order printed, and ok / ended badly
array set res {}
array set ended {}

# {"stage", "files": {file: "ok"|"ended badly"}, "results": [{file, result, check}]}, files in name
# order; check is the text after PASS/FAIL as printed, "<name>: <detail>" (a name may hold ': ')
proc write_results {stage} {
    global res ended
    set rows {}
    foreach f [lsort [array names ended]] {
        foreach {v text} $res($f) {
            lappend rows [json::write object file [json::write string $f] result [json::write string $v] \
                check [json::write string $text]]
        }
    }
    set files [concat {*}[lmap f [lsort [array names ended]] {list $f [json::write string $ended($f)]}]]
    set path [file join [wl::rundir tests] results.json]
    wl::writefile $path.tmp [json::write object stage [json::write string $stage] \
        files [json::write object {*}$files] results [json::write array {*}$rows]]\n
    file rename -force $path.tmp $path
}

proc finish {f chan} {
    global out running passed failed res ended misses nmiss
    append out($f) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set died [catch {close $chan} err]
    set lines [split $out($f) \n]
    set n 0
    set name [file rootname [file tail $f]]
    set res($name) {}
    set ended($name) ok
    set raw {}
    foreach l $lines {
        if {[regexp {^(PASS|FAIL) (.*)$} $l -> v text]} { incr n; lappend raw $v $text }
    }
    foreach {v text} [misses::judge $misses $name $raw] {
        lappend res($name) $v $text
        switch $v {
            PASS { incr passed }
            MISS { incr nmiss; set text "$text (listed in OPEN-FIGURES.md: [dict get $misses [misses::key $misses $name $text]])" }
            default { incr failed }
        }
        puts "$name: $v $text"
    }
    if {$n == 0 || $died} {
        incr failed
        set ended($name) "ended badly"
        lappend res($name) FAIL "[file tail $f] ended badly: [string range $err 0 400]"
        puts "[file rootname [file tail $f]]: FAIL [file tail $f] ended badly: [string range $err 0 400]"
        foreach l [lrange $lines end-15 end] { puts "    | $l" }
    }
    report_time $name
    flush stdout
    incr running -1
    set ::tick 1
}

# `time <file>: W s wall, C s CPU` from GNU time's record (its last line: "%e %U %S"; a line before
# it says how the command ended when not with 0)
proc report_time {name} {
    global timer timedir cpu_total
    set tf [file join $timedir $name.time]
    if {$timer eq ""} { puts "time $name: not measured (no /usr/bin/time)"; return }
    if {[catch {lindex [split [string trim [wl::readfile $tf]] \n] end} last] || ![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} $last -> w u s]} {
        puts "time $name: not measured (no record in $tf)"; return
    }
    set cpu_total [expr {$cpu_total + $u + $s}]
    puts [format "time %s: %.1f s wall, %.1f s CPU" $name $w [expr {$u + $s}]]
}

# the listed misses of OPEN-FIGURES.md (tests/misses.tcl)
set of [file join $wl::root OPEN-FIGURES.md]
set misses [misses::read $of]
set nmiss 0
while {[llength $queue] || $running || [llength $final]} {
    if {![llength $queue] && !$running} { write_results "before t_9*"; set queue $final; set final {} }
    while {$running < $ncpu && [llength $queue]} {
        set f [lindex $queue 0]; set queue [lrange $queue 1 end]
        set out($f) ""
        set cmd [list [info nameofexecutable] $f]
        if {$timer ne ""} {
            set tf [file join $timedir [file rootname [file tail $f]].time]
            file delete $tf
            set cmd [list $timer -f "%e %U %S" -o $tf {*}$cmd]
        }
        set chan [open "|[wl::inslot $cmd] 2>@1" r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list finish $f $chan]
        incr running
    }
    vwait ::tick
}
write_results end
if {[file exists $of]} { puts "\n--- open figures ($of) ---"; puts [wl::readfile $of] }
puts [format "time total: %.1f s wall, %.1f s CPU" [expr {([clock milliseconds] - $t0) / 1000.0}] $cpu_total]
if {$nmiss} { puts "listed misses (OPEN-FIGURES.md, not counted): $nmiss" }
puts "$passed passed, $failed failed"
# the same line for make, which prints it again after its own timing line of this stage
wl::writefile [file join [wl::rundir tests] count] "$passed passed, $failed failed\n"
exit [expr {$failed ? 1 : 0}]
