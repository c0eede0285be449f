# OPEN-FIGURES.md must list exactly the comparison figures where ours is not better than the kit.
# Row format (machine-readable): a Markdown table row whose first cell is the figure id
# `compare.<name>` (backticks optional), <name> as in compare.json "figures", e.g.
#   | compare.clkq_fall_ps | ours 289.7 ps, kit 249.3 ps | why / plan |
# Fails on a figure not better than the kit without a row, on a row for a figure ours already
# beats, and on a row naming a figure compare.json does not have.
#   tclsh flow/openfig_check.tcl [--json build/compare/compare.json] [--open OPEN-FIGURES.md]
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json

set opts {
    {json.arg "" "compare.json (default build/compare/compare.json)"}
    {open.arg "" "open-figures file (default OPEN-FIGURES.md in the repo root)"}
}
if {[catch {array set A [cmdline::getoptions argv $opts "tclsh flow/openfig_check.tcl \[options\]"]} msg]} { wl::die $msg }
set jf [expr {$A(json) eq "" ? [file join $wl::build compare compare.json] : $A(json)}]
set of [expr {$A(open) eq "" ? [file join $wl::root OPEN-FIGURES.md] : $A(open)}]
if {![file exists $jf]} { wl::die "no $jf (run flow/compare.tcl)" }
set figs [dict get [json::json2dict [wl::readfile $jf]] figures]

set rows {}
if {[file exists $of]} {
    foreach l [split [wl::readfile $of] \n] {
        if {[regexp {^\s*\|\s*`?compare\.([A-Za-z0-9_]+)`?\s*\|} $l -> n]} { lappend rows $n }
    }
}
set bad {}
set open {}
set known {}
foreach f $figs {
    set n [dict get $f name]
    lappend known $n
    set better [expr {[dict get $f better] in {true 1}}]
    if {!$better} { lappend open $n }
    if {!$better && $n ni $rows} {
        lappend bad "missing row compare.$n (ours [dict get $f ours] vs kit [dict get $f kit] [dict get $f unit])"
    }
    if {$better && $n in $rows} {
        lappend bad "row compare.$n but ours already beats the kit ([dict get $f ours] < [dict get $f kit] [dict get $f unit])"
    }
}
foreach n $rows {
    if {$n ni $known} { lappend bad "row compare.$n names no figure of $jf" }
}
if {![file exists $of] && [llength $open]} { lappend bad "no file $of" }
set ok [expr {[llength $bad] == 0}]
wl::verdict openfig $ok [expr {$ok ? "rows for exactly the figures not yet beaten: [expr {[llength $open] ? [join $open {, }] : {none}}]" : [join $bad {; }]}]
exit [expr {$ok ? 0 : 1}]
