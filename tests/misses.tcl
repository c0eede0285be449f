# Listed misses: checks known to fail, each a row `| <test file>:<check name> | reason |` under
# "## Listed misses" in OPEN-FIGURES.md. tests/run.tcl prints such a FAIL as MISS and does not count
# it (its result is MISS, so no brief ID it proves counts as proved); a listed check that passes,
# or that does not run in a file that ran, is a failure: the list holds exactly the misses.
namespace eval misses {}

# {test-file check-name} of a key "<test file>:<check name>"
proc misses::parts {key} {
    set i [string first : $key]
    return [list [string range $key 0 [expr {$i - 1}]] [string range $key [expr {$i + 1}] end]]
}

# dict "<test file>:<check name>" -> reason, from the rows of that section of file of
proc misses::read {of} {
    set m {}
    if {![file exists $of]} { return $m }
    set in 0
    foreach l [split [wl::readfile $of] \n] {
        if {[regexp {^## } $l]} { set in [string match "## Listed misses*" $l] }
        if {$in && [regexp {^\|\s*`?(t_[A-Za-z0-9_]+:[^|`]+?)`?\s*\|\s*([^|]*)\|} $l -> key why]} {
            dict set m [string trim $key] [string trim $why]
        }
    }
    return $m
}

# the listed miss a result text "<check name>: <detail>" of test file name stands for, or "": the
# check's name may itself hold ': ', so the longest listed name the text starts with
proc misses::key {misses name text} {
    set key ""
    dict for {k why} $misses {
        lassign [misses::parts $k] f c
        if {$f eq $name && [string equal -length [string length "$c: "] "$c: " $text] \
            && [string length $k] > [string length $key]} { set key $k }
    }
    return $key
}

# one test file's results {PASS|FAIL text ...} against the misses: a listed FAIL becomes MISS, a
# listed PASS a FAIL (a stale row), and each listed check of this file that did not run a FAIL
proc misses::judge {misses name results} {
    set out {}; set seen {}
    foreach {v text} $results {
        set key [misses::key $misses $name $text]
        if {$key eq ""} { lappend out $v $text; continue }
        dict set seen $key 1
        if {$v eq "FAIL"} { lappend out MISS $text; continue }
        lappend out FAIL "$key passed but is listed as a miss in OPEN-FIGURES.md: remove its row"
    }
    dict for {key why} $misses {
        if {[lindex [misses::parts $key] 0] eq $name && ![dict exists $seen $key]} {
            lappend out FAIL "$key is listed as a miss in OPEN-FIGURES.md but did not run"
        }
    }
    return $out
}
