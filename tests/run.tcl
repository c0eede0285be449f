# The test runner: runs every tests/t_*.tcl in its own process (several at once, never more than
# nproc / 2 since each may run a 2-thread tool), in name order of their start (t_9* last, after all
# the others have finished), collects the
# PASS/FAIL lines and ends with `N passed, N failed`. Every check's result goes to
# build/tests/results.json (write_results), written before the t_9* files start (they read it:
# flow/brief_check.tcl) and again at the end with theirs.
source [file join [file dirname [info script]] .. flow lib wl.tcl]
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
set ncpu [exec nproc]
set jobs [expr {max(1, $ncpu / 2)}]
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
    global out running passed failed res ended
    append out($f) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set died [catch {close $chan} err]
    set lines [split $out($f) \n]
    set n 0
    set name [file rootname [file tail $f]]
    set res($name) {}
    set ended($name) ok
    foreach l $lines {
        if {[regexp {^(PASS|FAIL) (.*)$} $l -> v text]} {
            incr n
            lappend res($name) $v $text
            if {$v eq "PASS"} { incr passed } else { incr failed }
            puts "[file rootname [file tail $f]]: $l"
        }
    }
    if {$n == 0 || $died} {
        incr failed
        set ended($name) "ended badly"
        lappend res($name) FAIL "[file tail $f] ended badly: [string range $err 0 400]"
        puts "[file rootname [file tail $f]]: FAIL [file tail $f] ended badly: [string range $err 0 400]"
        foreach l [lrange $lines end-15 end] { puts "    | $l" }
    }
    flush stdout
    incr running -1
    set ::tick 1
}

while {[llength $queue] || $running || [llength $final]} {
    if {![llength $queue] && !$running} { write_results "before t_9*"; set queue $final; set final {} }
    while {$running < $jobs && [llength $queue]} {
        set f [lindex $queue 0]; set queue [lrange $queue 1 end]
        set out($f) ""
        set chan [open "|[list [info nameofexecutable] $f] 2>@1" r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list finish $f $chan]
        incr running
    }
    vwait ::tick
}
write_results end
set of [file join $wl::root OPEN-FIGURES.md]
if {[file exists $of]} { puts "\n--- open figures ($of) ---"; puts [wl::readfile $of] }
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
