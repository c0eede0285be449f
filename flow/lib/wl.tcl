# Shared helpers for every wordlatch flow script: paths, the kit check, the written spec and
# template, per-cell definitions, run folders and tool invocation. Source it first:
#   source [file join [file dirname [info script]] lib wl.tcl]
package require Tcl 8.6
namespace eval wl {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable build [expr {[info exists ::env(WL_BUILD)] ? $::env(WL_BUILD) : [file join $root build]}]
    # The kit folder in PDK_ROOT; the release itself is recognised by content (spec/kit.tcl, wl::kit).
    variable kit_name ihp-sg13g2
}

# nokit: stop with a clear message when PDK_ROOT does not hold the kit we know. The kit is
# recognised by content (spec/kit.tcl): its version record's release heading and the sha256 of
# each file listed there, so a stub with the right file names, a kit with one byte changed or
# another kit are all `nokit`. Checked once per process (many scripts call it many times).
proc wl::kit {} {
    variable kit_name
    variable kit_ok
    variable root
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        wl::die "nokit: PDK_ROOT is not set; point it at the folder holding $kit_name"
    }
    set k [file join $::env(PDK_ROOT) $kit_name]
    if {[info exists kit_ok] && $kit_ok eq $k} { return $k }
    if {![file isdirectory $::env(PDK_ROOT)]} {
        wl::die "nokit: PDK_ROOT=$::env(PDK_ROOT) is not a folder; point it at the folder holding $kit_name"
    }
    if {![file isdirectory $k]} {
        set there [lsort [glob -nocomplain -tails -directory $::env(PDK_ROOT) *]]
        wl::die "nokit: PDK_ROOT=$::env(PDK_ROOT) holds no $kit_name (it holds {$there})"
    }
    source [file join $root spec kit.tcl]
    set problems {}
    lassign [dict get $kit version_record] vf vline
    set head ""
    if {[file isfile [file join $k $vf]]} {
        set head [lsearch -inline -regexp [split [wl::readfile [file join $k $vf]] \n] {^## }]
    }
    if {$head ne $vline} { lappend problems "$vf release heading {$head}, not {$vline}" }
    # one sha256sum for every file present
    set present [lmap f [dict keys [dict get $kit sha256]] {expr {[file isfile [file join $k $f]] ? $f : [continue]}}]
    set got [dict create]
    if {[llength $present] && [catch {exec sha256sum {*}[lmap f $present {wl::realpath [file join $k $f]}]} out]} {
        lappend problems "kit files unreadable ($out)"
    } elseif {[llength $present]} {
        foreach f $present line [split $out \n] { dict set got $f [lindex $line 0] }
    }
    dict for {f sum} [dict get $kit sha256] {
        if {$f ni $present} { lappend problems "missing $f"; continue }
        if {![dict exists $got $f]} continue
        set got1 [dict get $got $f]
        if {$got1 ne $sum} {
            lappend problems "$f differs (sha256 [string range $got1 0 11].., spec [string range $sum 0 11]..)"
        }
    }
    if {[llength $problems]} {
        set more [expr {[llength $problems] > 4 ? "; and [expr {[llength $problems] - 4}] more" : ""}]
        wl::die "nokit: $k is not the $kit_name [dict get $kit release] kit of spec/kit.tcl:\
            [join [lrange $problems 0 3] {; }]$more"
    }
    set kit_ok $k
    return $k
}

# A file's full path with every symbolic link resolved (the file itself when it does not exist).
proc wl::realpath {f} {
    set f [file normalize $f]
    for {set n 0} {$n < 40 && ![catch {file type $f} t] && $t eq "link"} {incr n} {
        set f [file normalize [file join [file dirname $f] [file readlink $f]]]
    }
    return $f
}

# sha256 (hex) of a file's content, by coreutils sha256sum (tcllib's sha256 runs in pure Tcl
# here, about 0.3 MB/s; sha256sum hashes the kit's files in a few ms, so nothing is cached).
proc wl::sha256 {f} {
    return [lindex [exec sha256sum [wl::realpath $f]] 0]
}

proc wl::die {msg} {
    puts stderr $msg
    exit 2
}

proc wl::template {} {
    variable root
    source [file join $root spec template.tcl]
    return $template
}

proc wl::spec {} {
    variable root
    source [file join $root spec corners.tcl]
    return $spec
}

proc wl::corner {name} {
    set c [dict get [wl::spec] corners]
    if {![dict exists $c $name]} { wl::die "unknown corner '$name' (spec has [dict keys $c])" }
    return [dict get $c $name]
}

# The cells of the library: one folder each under cells/, each with a cell.tcl definition.
proc wl::cells {} {
    variable root
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join $root cells *]]] {
        if {[file exists [file join $d cell.tcl]]} { lappend out [file tail $d] }
    }
    return $out
}

proc wl::cell {name} {
    variable root
    set f [file join $root cells $name cell.tcl]
    if {![file exists $f]} { wl::die "no cell '$name' (no $f)" }
    source $f
    return $cell
}

proc wl::celldir {name} { variable root; return [file join $root cells $name] }

# A fresh or existing run folder under build/.
proc wl::rundir {args} {
    variable build
    set d [file join $build {*}$args]
    file mkdir $d
    return $d
}

# A folder below an absolute one (a run folder given by the user), made when missing.
proc wl::rundir_abs {dir args} {
    set d [file join $dir {*}$args]
    file mkdir $d
    return $d
}

# Run a command, its output to a log file; returns the exit code (never throws on non-zero).
proc wl::run {log args} {
    set rc [catch {exec -ignorestderr {*}$args >& $log} msg opts]
    if {$rc == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    puts stderr "run failed: $args: $msg"
    return 255
}

proc wl::magic {dir script log} {
    set k [wl::kit]
    set old [pwd]; cd $dir
    set rc [wl::run $log magic -dnull -noconsole -rcfile $k/libs.tech/magic/ihp-sg13g2.magicrc $script]
    cd $old
    return $rc
}

# Prepare a folder for ngspice with the kit: its .spiceinit beside the deck, one thread.
proc wl::spicedir {dir} {
    set k [wl::kit]
    file mkdir $dir
    set fh [open [file join $k libs.tech ngspice .spiceinit]]; set txt [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh $txt
    puts $fh "set num_threads=1"
    close $fh
    set ::env(PDK) ihp-sg13g2
    return $dir
}

proc wl::ngspice {dir deck log} {
    wl::spicedir $dir
    set old [pwd]; cd $dir
    set rc [wl::run $log ngspice -b $deck]
    cd $old
    return $rc
}

proc wl::readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc wl::writefile {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# Verdict line every checker prints; tests parse it. Exit status 0 = pass, 1 = fail.
proc wl::verdict {name ok detail} {
    puts [format "%s %s: %s" [expr {$ok ? "PASS" : "FAIL"}] $name $detail]
    return $ok
}

# The hand-written CDL (M lines) as an ngspice netlist (X lines: the kit's MOS models are
# subcircuits): build/cells/<cell>/<cell>.sch.spice, the pre-layout netlist for benches.
proc wl::schematic_netlist {cellname} {
    set cdl [wl::readfile [file join [wl::celldir $cellname] $cellname.cdl]]
    set out {}
    foreach l [split $cdl \n] {
        if {[regexp {^\s*[Mm](\S+)\s+(.*)$} $l -> name rest]} {
            set l "XM$name [string map {W= w= L= l=} $rest]"
        }
        lappend out $l
    }
    set f [file join [wl::rundir cells $cellname] $cellname.sch.spice]
    wl::writefile $f [join $out \n]
    return $f
}

# Paths of a cell's generated views (build/cells/<cell>/...).
proc wl::view {cellname kind} {
    variable build
    set d [file join $build cells $cellname]
    switch -- $kind {
        gds  { return [file join $d $cellname.gds] }
        lef  { return [file join $d $cellname.lef] }
        lvs  { return [file join $d $cellname.lvs.spice] }
        pex  { return [file join $d $cellname.pex.spice] }
        alt  { return [file join $d $cellname.alt.spice] }
        sch  { return [file join $d $cellname.sch.spice] }
        char { return [file join $d char] }
        default { error "unknown view kind $kind" }
    }
}

# The GDS a per-cell check reads (--gds, else the cell's exported view) and its run folder
# (--run_dir, else build/<check>/<cell>); stops with a clear message when the GDS is missing.
proc wl::cell_gds_and_dir {check cellname gds_opt dir_opt} {
    set gds [expr {$gds_opt ne "" ? [file normalize $gds_opt] : [wl::view $cellname gds]}]
    if {![file exists $gds]} { wl::die "no GDS $gds (run make export)" }
    set dir [expr {$dir_opt ne "" ? [file normalize $dir_opt] : [wl::rundir $check $cellname]}]
    file mkdir $dir
    return [list $gds $dir]
}

# The slot pool of a test run (flow/lib/slot.sh): folder dir holding lock files 1..n, and no other
# numbered file (slot.sh takes N from the files 1, 2, ... present). Existing files are kept, so a
# process still holding a slot of an earlier run keeps it. Returns dir.
proc wl::pool {dir n} {
    file mkdir $dir
    foreach f [glob -nocomplain -tails -directory $dir {[0-9]*}] {
        if {![string is integer -strict $f] || $f < 1 || $f > $n} { file delete [file join $dir $f] }
    }
    for {set i 1} {$i <= $n} {incr i} { close [open [file join $dir $i] a] }
    return $dir
}
# The command list that runs cmd holding one slot of the pool $WL_POOL (waits for a free one);
# own: a lock file standing for the caller's own slot, tried first (slot.sh, WL_OWN).
proc wl::inslot {cmd {own ""}} {
    variable root
    set env [expr {$own ne "" ? [list env WL_OWN=$own] : {}}]
    return [list {*}$env bash [file join $root flow lib slot.sh] {*}$cmd]
}

# Run commands side by side, never more at once than `nproc` (each must use one thread). jobs: a
# list of {key command-list}; each command's output goes to its log file <logdir>/<key>.log.
# Returns a dict key -> exit code (the order of the jobs is kept).
# In a slot pool (WL_POOL, and WL_SLOT: the caller holds a slot, tests/run.tcl) every job goes
# through slot.sh, which takes the caller's own slot (a lock file of this call, WL_OWN: one job at a
# time there, since the caller only waits) or else waits for a free slot of the pool: the caller
# uses its slot plus whatever is free, and its own slot always lets one of its jobs run, so no set
# of callers can wait on each other for ever.
proc wl::parallel {jobs logdir {limit 0}} {
    variable par
    set n [expr {$limit > 0 ? $limit : [exec nproc]}]
    set own ""
    if {[info exists ::env(WL_POOL)] && $::env(WL_POOL) ne "" && [info exists ::env(WL_SLOT)]} {
        set own [file join $::env(WL_POOL) own.[pid]]
    }
    array unset par
    set par(running) 0
    set queue $jobs
    set codes {}
    foreach j $jobs { dict set codes [lindex $j 0] "" }
    while {[llength $queue] || $par(running)} {
        while {$par(running) < $n && [llength $queue]} {
            lassign [lindex $queue 0] key cmd
            set queue [lrange $queue 1 end]
            if {$own ne ""} { set cmd [wl::inslot $cmd $own] }
            set log [open [file join $logdir $key.log] w]
            set chan [open "|[list {*}$cmd] 2>@1" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list wl::parallel_read $key $chan $log]
            incr par(running)
        }
        vwait wl::par(tick)
        foreach {k c} [array get par code,*] { dict set codes [string range $k 5 end] $c; unset par($k) }
    }
    if {$own ne ""} { file delete $own }
    return $codes
}
# Close a (blocking) pipe to a child and return its exit code: the child's own, or 255 when it did
# not exit normally (killed by a signal, or an error that is not the child's).
proc wl::close_status {chan} {
    if {![catch {close $chan} msg opts]} { return 0 }
    return [wl::exit_code $opts]
}
# The exit code in the options of a caught `exec` error (as wl::close_status)
proc wl::exit_code {opts} {
    set ec [dict get $opts -errorcode]
    return [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
}
proc wl::parallel_read {key chan log} {
    variable par
    puts -nonewline $log [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set code [wl::close_status $chan]
    close $log
    set par(code,$key) $code
    incr par(running) -1
    set par(tick) 1
}
