# Helpers for test files. A test file is a script tests/t_*.tcl that prints one line per check:
#   PASS <name>: <detail>   or   FAIL <name>: <detail>
# and exits 0 (the runner counts the lines; a file that prints no line or dies counts as a failure).
source [file join [file dirname [info script]] .. flow lib wl.tcl]
namespace eval t { variable failed 0 }

proc t::check {name ok detail} {
    if {!$ok} { incr t::failed }
    puts [format "%s %s: %s" [expr {$ok ? "PASS" : "FAIL"}] $name $detail]
    flush stdout
}

# Run a checker script (flow/*.tcl or a python) on an input; returns {exit-code output}.
proc t::gate {args} {
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set code [wl::exit_code $opts]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# The gate must pass on good input and fail on a damaged / just-past case.
proc t::must_pass {name args} {
    lassign [t::gate {*}$args] code out
    t::check $name [expr {$code == 0}] "exit $code; [t::last $out]"
}
proc t::must_fail {name args} {
    lassign [t::gate {*}$args] code out
    # exit 2 is a usage/kit error, not a caught damage
    t::check $name [expr {$code == 1}] "exit $code (1 expected: caught); [t::last $out]"
}
proc t::last {out} { return [lindex [split [string trim $out] \n] end] }

# a run folder for one test case
proc t::casedir {args} { return [wl::rundir tests {*}$args] }
