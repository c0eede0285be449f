# The client's brief against the project: every row ID of spec/brief.md is either proved in this
# run or open in OPEN-FIGURES.md, never both, never neither.
#   copy    spec/brief.md equals ../shared/BRIEF.md byte for byte when that file exists (the copy
#           is made by cp, never retyped; a fresh clone without ../shared skips this, saying so)
#   proved  spec/proofs.tcl maps the ID to CI checks (see there); proved when every pattern
#           matched a check of the results file, all matched checks passed and no mapped test
#           file ended badly
#   open    a table row under "## Not built yet" in OPEN-FIGURES.md whose first cell is the ID
# Fails on an ID neither proved nor open, a mapped ID not proved (a check that failed or did not
# run), an open row for a mapped ID, an ID of the map or the open rows that the brief lacks, a row
# ID twice, a missing brief, map or results file.
#   tclsh flow/brief_check.tcl [--brief F] [--shared F] [--proofs F] [--results F] [--open F]
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json

set opts {
    {brief.arg "" "the project's copy (default spec/brief.md)"}
    {shared.arg "" "the client's file (default ../shared/BRIEF.md beside the checkout; compared when it exists)"}
    {proofs.arg "" "ID -> checks map (default spec/proofs.tcl)"}
    {results.arg "" "this run's check results (default build/tests/results.json, tests/run.tcl)"}
    {open.arg "" "open-figures file (default OPEN-FIGURES.md in the repo root)"}
}
if {[catch {array set A [cmdline::getoptions argv $opts "tclsh flow/brief_check.tcl \[options\]"]} msg]} { wl::die $msg }
proc either {v default} { expr {$v eq "" ? $default : $v} }
set brief [either $A(brief) [file join $wl::root spec brief.md]]
set shared [either $A(shared) [file normalize [file join $wl::root .. shared BRIEF.md]]]
set pf [either $A(proofs) [file join $wl::root spec proofs.tcl]]
set rf [either $A(results) [file join $wl::build tests results.json]]
set of [either $A(open) [file join $wl::root OPEN-FIGURES.md]]

proc bytes {f} { set fh [open $f rb]; set t [read $fh]; close $fh; return $t }
# IDs of Markdown table rows: first cell an ID such as C-etl2_1 (backticks optional)
proc row_id {line} {
    if {[regexp {^\s*\|\s*`?([A-Z]+-[A-Za-z0-9_]+)`?\s*\|} $line -> id]} { return $id }
    return ""
}
set bad {}

# the brief and its copy
set ids {}
if {![file exists $brief]} {
    lappend bad "no brief $brief"
} else {
    foreach l [split [wl::readfile $brief] \n] {
        set id [row_id $l]
        if {$id eq ""} continue
        if {$id in $ids} { lappend bad "brief: ID $id twice" }
        lappend ids $id
    }
    if {![llength $ids]} { lappend bad "brief $brief has no ID rows" }
}
set copied "not compared: no $shared"
if {[file exists $shared] && [file exists $brief]} {
    set a [bytes $brief]; set b [bytes $shared]
    if {$a ne $b} {
        # the first line that differs (1-based)
        set n 0
        while {[string index $a $n] eq [string index $b $n]} { incr n }
        set line [expr {[regexp -all \n [string range $a 0 [expr {$n - 1}]]] + 1}]
        lappend bad "[file tail $brief] differs from $shared from line $line on (copy it by cp)"
    }
    set copied "equal to $shared"
}

# this run's results: file -> {PASS|FAIL text ...}, file -> ended
set res {}; set ended {}
set haveres [file exists $rf]
if {$haveres} {
    set j [json::json2dict [wl::readfile $rf]]
    set ended [dict get $j files]
    foreach r [dict get $j results] { dict lappend res [dict get $r file] [dict get $r result] [dict get $r check] }
}

# the map: each ID's patterns against the results
# sourced in a proc of its own: the map sets `proofs` and nothing of this script
proc read_proofs {f} { source $f; return $proofs }
set proofs {}
if {![file exists $pf]} { lappend bad "no map $pf" } else { set proofs [read_proofs $pf] }
set proved {}
# IDs whose only unpassed checks are listed misses: each must be open
set needopen {}
dict for {id pats} $proofs {
    if {$id ni $ids} { lappend bad "map: $id is not in the brief" }
    if {![llength $pats]} { lappend bad "map: $id maps to no check"; continue }
    if {!$haveres} { lappend bad "$id: no results $rf (run tests/run.tcl)"; continue }
    set why {}; set missed {}
    foreach p $pats {
        if {![regexp {^([^:]+):(.+)$} $p -> tf pat]} { lappend why "pattern '$p' is not <test file>:<check>"; continue }
        if {![dict exists $ended $tf]} { lappend why "$tf did not run"; continue }
        if {[dict get $ended $tf] ne "ok"} { lappend why "$tf [dict get $ended $tf]" }
        set hits 0
        # the printed text is "<name>: <detail>"; the pattern stands for the name
        foreach {v text} [expr {[dict exists $res $tf] ? [dict get $res $tf] : {}}] {
            if {![string match "$pat: *" $text]} continue
            incr hits
            # a listed miss (tests/run.tcl, OPEN-FIGURES.md "Listed misses"): the ID is open, not proved
            if {$v eq "MISS"} { lappend missed "$tf: $text" } elseif {$v ne "PASS"} { lappend why "FAIL $tf: $text" }
        }
        if {!$hits} { lappend why "no check '$pat' ran in $tf" }
    }
    if {[llength $why]} {
        lappend bad "$id not proved: [join [lsort -unique $why] {; }]"
    } elseif {[llength $missed]} {
        dict set needopen $id [lindex $missed 0]
    } else {
        lappend proved $id
    }
}

# the open rows: table rows of the "## Not built yet" section
set open {}
if {![file exists $of]} {
    lappend bad "no file $of"
} else {
    set in 0
    foreach l [split [wl::readfile $of] \n] {
        if {[regexp {^#+\s} $l]} { set in [regexp {^##\s+Not built yet\s*$} $l]; continue }
        if {!$in || [set id [row_id $l]] eq ""} continue
        if {$id in $open} { lappend bad "open: $id twice" }
        lappend open $id
        if {$id ni $ids} { lappend bad "open: $id is not in the brief" }
        if {$id in $proved} { lappend bad "open row $id, already proved ([llength [dict get $proofs $id]] check patterns passed)" }
    }
}
dict for {id m} $needopen {
    if {$id ni $open} { lappend bad "$id not proved (a listed miss: $m) and not open" }
}
foreach id $ids {
    if {![dict exists $proofs $id] && $id ni $open} { lappend bad "$id neither proved (spec/proofs.tcl) nor open (OPEN-FIGURES.md, Not built yet)" }
}

set ok [expr {[llength $bad] == 0}]
wl::verdict brief $ok [expr {$ok ? "[llength $ids] IDs of the brief ($copied): [llength $proved] proved ([join $proved {, }]), [llength $open] open" : [join $bad {; }]}]
exit [expr {$ok ? 0 : 1}]
