# The test runner's slot pool (flow/lib/slot.sh, wl::pool, wl::parallel in a pool), by counts and
# order of events alone, never by time: on a pool of 2 slots, 5 jobs that each end only when this
# file says so run at most 2 at once, each slot one job at a time, and every exit code comes back
# unchanged; a job's non-zero code is slot.sh's; a missing pool folder, or one removed while a job
# waits, ends slot.sh with a message naming it; without WL_POOL the command runs directly;
# wl::parallel holding the only slot of a pool runs all its jobs there, one at a time, and holding
# one of 2 no more than 2 at once, with its return value and logs as without a pool.
# Each job writes "+ KEY SLOT" to an events file when it starts and "- KEY SLOT" before it ends, so
# the file's order undercounts the overlap, never overcounts it. If slot.sh never handed out a
# free slot this file would wait for ever, but so would every test file of the runner.
source [file join [file dirname [info script]] lib.tcl]
set d [t::casedir t_02_pool]
foreach f [glob -nocomplain -directory $d *] { file delete -force $f }
set pool [wl::pool [file join $d pool] 2]
set ev [file join $d events]
set job [file join $d job.sh]
wl::writefile $job {ev=$1 key=$2 rc=$3
echo "+ $key ${WL_SLOT:-none}" >>"$ev"
echo "start $key"
if [ "$4" = wait ]; then read -r line; fi
echo "- $key ${WL_SLOT:-none}" >>"$ev"
exit "$rc"
}
set ::env(WL_POOL) $pool
unset -nocomplain ::env(WL_SLOT)
set codes {j1 0 j2 3 j3 0 j4 42 j5 1}

# replay the events file: {most jobs at once, most jobs at once on one slot, key -> slot}
proc replay {ev} {
    set run 0; set top 0; set per {}; set ptop 0; set slots {}
    if {![file exists $ev]} { return {0 0 {}} }
    foreach l [split [string trim [wl::readfile $ev]] \n] {
        lassign $l sign key slot
        set step [expr {$sign eq "+" ? 1 : -1}]
        incr run $step
        dict incr per $slot $step
        set top [expr {max($top, $run)}]
        set ptop [expr {max($ptop, [dict get $per $slot])}]
        if {$sign eq "+"} { dict set slots $key $slot }
    }
    return [list $top $ptop $slots]
}

# --- 5 jobs on 2 slots, each ending when told: the oldest running job is told to end when both
# slots are busy, or when every job has started or ended
set started {}; set running {}; set got {}; set top 0
proc job_read {k c} {
    global started running got top
    if {[gets $c l] >= 0} {
        if {$l eq "start $k"} { lappend started $k; lappend running $k; set top [expr {max($top, [llength $running])}] }
        set ::tick 1
        return
    }
    if {![eof $c]} return
    fconfigure $c -blocking 1
    dict set got $k [wl::close_status $c]
    set running [lsearch -all -inline -not -exact $running $k]
    set ::tick 1
}
foreach {k rc} $codes {
    set ch($k) [open "|[wl::inslot [list sh $job $ev $k $rc wait]] 2>@1" r+]
    fconfigure $ch($k) -blocking 0 -buffering line
    fileevent $ch($k) readable [list job_read $k $ch($k)]
}
set told ""
while {[dict size $got] < [dict size $codes]} {
    set settled [lsort -unique [concat $started [dict keys $got]]]
    if {($told eq "" || [dict exists $got $told]) && [llength $running]
        && ([llength $running] >= 2 || [llength $settled] == [dict size $codes])} {
        set told [lindex $running 0]
        puts $ch($told) end
    }
    vwait ::tick
}
lassign [replay $ev] etop ptop slots
t::check pool_bound [expr {$top == 2 && $etop <= 2 && $ptop == 1}] \
    "5 jobs on 2 slots: $top running at once (2 expected), events $etop at once, $ptop per slot (1 expected)"
t::check pool_codes [expr {[lsort -stride 2 $got] eq [lsort -stride 2 $codes]}] "exit codes {$got}, given {$codes}"
t::check pool_slots [expr {[dict size $slots] == 5 && [lsort -unique [dict values $slots]] in {1 2 {1 2}}}] \
    "slots taken {$slots}"

# --- one job's non-zero code, unchanged
lassign [t::gate {*}[wl::inslot {sh -c {exit 42}}]] code out
t::check pool_exit_code [expr {$code == 42}] "exit $code (42 expected); [t::last $out]"

# --- a missing pool folder: slot.sh says which and runs nothing
set ran [file join $d ran]
set ::env(WL_POOL) [file join $d nopool]
lassign [t::gate {*}[wl::inslot [list sh -c "touch $ran"]]] code out
t::check pool_missing [expr {$code == 125 && [string first $::env(WL_POOL) $out] >= 0 && ![file exists $ran]}] \
    "exit $code (125 expected), command run: [file exists $ran]; [t::last $out]"

# --- the pool removed while a job waits for its only slot: the waiting slot.sh ends (125). It is
# seen waiting when its fd 9 is open on the slot file (until then, or its end, this file polls)
set one [wl::pool [file join $d one] 1]
set ::env(WL_POOL) $one
set holder [open "|[wl::inslot [list sh $job $ev.one h 0 wait]] 2>@1" r+]
fconfigure $holder -buffering line
gets $holder l
set waiter [open "|[wl::inslot [list sh -c "touch $ran"]] 2>@1" r]
set wpid [pid $waiter]
set waiting 0
while {!($waiting || [catch {wl::readfile /proc/$wpid/status} st] || [regexp {State:\s+Z} $st])} {
    set waiting [expr {![catch {file readlink /proc/$wpid/fd/9} to] && $to eq [file join $one 1]}]
    if {!$waiting} { after 5 }
}
file rename $one $one.gone
set wout [read $waiter]
set wcode [expr {[catch {close $waiter} msg opts] ? [lindex [dict get $opts -errorcode] 2] : 0}]
puts $holder end
catch {close $holder}
t::check pool_gone [expr {$l eq "start h" && $waiting && $wcode == 125 && [string first $one $wout] >= 0 && ![file exists $ran]}] \
    "holder '$l', waiter seen waiting: $waiting, exit $wcode (125 expected), command run: [file exists $ran]; [t::last $wout]"

# --- without WL_POOL: the command runs directly
unset ::env(WL_POOL)
lassign [t::gate bash [file join $wl::root flow lib slot.sh] sh -c {echo "slot ${WL_SLOT-unset}"; exit 7}] code out
t::check pool_none [expr {$code == 7 && $out eq "slot unset"}] "exit $code (7 expected), '$out' ('slot unset' expected)"

# --- wl::parallel holding a slot: on a pool of 1 (its slot is the only one: its jobs must all run
# there, one at a time, or none could ever run), on the pool of 2 (its slot and the other), and
# without a pool (as before pools: return value and logs the same)
set par [file join $d par.tcl]
wl::writefile $par "source [list [file join $wl::root flow lib wl.tcl]]
set jobs {}
foreach {k rc} [list $codes] { lappend jobs \[list \$k \[list sh [list $job] \[lindex \$argv 0\] \$k \$rc\]\] }
puts \"slot \[expr {\[info exists ::env(WL_SLOT)\] ? \$::env(WL_SLOT) : {none}}\] codes \[wl::parallel \$jobs \[lindex \$argv 1\]\]\"
"
set solo [wl::pool [file join $d solo] 1]
foreach {mode p} [list solo $solo pool $pool nopool ""] {
    set e [file join $d ev.$mode]
    set logs [wl::rundir_abs $d logs.$mode]
    set cmd [list [info nameofexecutable] $par $e $logs]
    if {$p ne ""} { set ::env(WL_POOL) $p; set cmd [wl::inslot $cmd] } else { unset -nocomplain ::env(WL_POOL) }
    lassign [t::gate {*}$cmd] code out
    set c ""; set pcodes ""
    regexp {^slot (\S+) codes (.*)$} [t::last $out] -> c pcodes
    lassign [replay $e] etop ptop slots
    set logged [llength [lmap {k rc} $codes {expr {[file exists [file join $logs $k.log]] && [wl::readfile [file join $logs $k.log]] eq "start $k\n" ? 1 : [continue]}}]]
    set used [lsort -unique [dict values $slots]]
    set ok [expr {$code == 0 && $pcodes eq $codes && $logged == 5 && [dict size $slots] == 5}]
    switch $mode {
        solo { set ok [expr {$ok && $c == 1 && $used eq "1" && $etop == 1}] }
        pool { set ok [expr {$ok && $c in {1 2} && $used in {1 2 {1 2}} && $etop <= 2 && $ptop == 1}] }
        nopool { set ok [expr {$ok && $used eq "none"}] }
    }
    t::check parallel_$mode $ok "exit $code; caller's slot $c, returned {$pcodes}, $logged of 5 logs,\
        $etop at once, $ptop per slot, slots {$slots}"
}
set left [concat [glob -nocomplain -directory $pool own.*] [glob -nocomplain -directory $solo own.*]]
t::check parallel_own_file [expr {![llength $left]}] "caller's lock files left in the pool: {$left}"
exit 0
