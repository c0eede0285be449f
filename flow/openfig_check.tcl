# OPEN-FIGURES.md must list exactly the figures that do not meet their written target yet
# (spec/corners.tcl: targets). Three sources, each a json another stage writes:
#   compare  build/compare/compare.json (flow/compare.tcl): each figure of ours against the kit
#            register's; met when ours <= target_ratio x kit (a figure without target_ratio: when
#            ours < kit). Row id: compare.<name>
#   repath   build/repath/repath.json (tests/t_43_repath.tcl): the register -> mux -> register hold
#            margin per cell and corner; met when margin_ps >= repath_margin_ps.
#            Row id: repath.<cell>_<corner>_margin_ps
#   block    build/block/sr8/holdcells.json (flow/block_holdcells.tcl): hold cells the flow put in
#            one sr8 stage; met when max_per_stage <= block_hold_cells_per_stage.
#            Row id: block.sr8_hold_cells_per_stage
# Row format (machine-readable): a Markdown table row whose first cell is the id (backticks
# optional), e.g.  | compare.clkq_fall_ps | ours 289.7 ps, target 261.5 ps | why / plan |
# Fails on a figure not met without a row, on a row for a figure met, on a row naming no figure of
# the sources read, and on a source file that is missing. A source given as `none` is not read.
#   tclsh flow/openfig_check.tcl [--json F] [--repath F|none] [--block F|none] [--open OPEN-FIGURES.md]
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json

set opts {
    {json.arg "" "compare.json (default build/compare/compare.json)"}
    {repath.arg "" "repath.json (default build/repath/repath.json; none: not read)"}
    {block.arg "" "holdcells.json of sr8 (default build/block/sr8/holdcells.json; none: not read)"}
    {open.arg "" "open-figures file (default OPEN-FIGURES.md in the repo root)"}
}
if {[catch {array set A [cmdline::getoptions argv $opts "tclsh flow/openfig_check.tcl \[options\]"]} msg]} { wl::die $msg }
set src(compare) [expr {$A(json) eq "" ? [file join $wl::build compare compare.json] : $A(json)}]
set src(repath) [expr {$A(repath) eq "" ? [file join $wl::build repath repath.json] : $A(repath)}]
set src(block) [expr {$A(block) eq "" ? [file join $wl::build block sr8 holdcells.json] : $A(block)}]
set of [expr {$A(open) eq "" ? [file join $wl::root OPEN-FIGURES.md] : $A(open)}]
set targets [dict get [wl::spec] targets]

# figures: id -> {met 0|1 detail text}
set figs {}
set bad {}
foreach s {compare repath block} {
    if {$src($s) eq "none"} continue
    if {![file exists $src($s)]} { lappend bad "no $s figures: $src($s) is missing"; continue }
    set j [json::json2dict [wl::readfile $src($s)]]
    switch $s {
        compare {
            foreach f [dict get $j figures] {
                set n [dict get $f name]; set o [dict get $f ours]; set k [dict get $f kit]
                if {[dict exists $f target_ratio]} {
                    set t [expr {[dict get $f target_ratio] * $k}]
                    dict set figs compare.$n [list [expr {$o <= $t}] [format "ours %.4g vs target %.4g %s (%.2f x kit %.4g)" $o $t [dict get $f unit] [dict get $f target_ratio] $k]]
                } else {
                    dict set figs compare.$n [list [expr {$o < $k}] [format "ours %.4g vs kit %.4g %s" $o $k [dict get $f unit]]]
                }
            }
        }
        repath {
            set t [dict get $targets repath_margin_ps]
            dict for {cell cs} [dict get $j cells] {
                dict for {corner r} $cs {
                    set m [dict get $r margin_ps]
                    dict set figs repath.${cell}_${corner}_margin_ps [list [expr {$m >= $t}] "margin $m ps vs target >= $t ps"]
                }
            }
        }
        block {
            set t [dict get $targets block_hold_cells_per_stage]
            set m [dict get $j max_per_stage]
            dict set figs block.[dict get $j design]_hold_cells_per_stage [list [expr {$m <= $t}] "at most $m per stage vs target <= $t"]
        }
    }
}

set rows {}
if {[file exists $of]} {
    foreach l [split [wl::readfile $of] \n] {
        if {[regexp {^\s*\|\s*`?((?:compare|repath|block)\.[A-Za-z0-9_]+)`?\s*\|} $l -> n]} { lappend rows $n }
    }
} else {
    lappend bad "no file $of"
}
set open {}
dict for {id f} $figs {
    lassign $f met detail
    if {!$met} { lappend open $id }
    if {!$met && $id ni $rows} { lappend bad "missing row $id ($detail)" }
    if {$met && $id in $rows} { lappend bad "row $id but the target is met ($detail)" }
}
foreach n $rows {
    set s [lindex [split $n .] 0]
    if {![dict exists $figs $n] && $src($s) ne "none"} { lappend bad "row $n names no figure of $src($s)" }
}
set ok [expr {[llength $bad] == 0}]
wl::verdict openfig $ok [expr {$ok ? "rows for exactly the [dict size $figs] figures' unmet targets: [expr {[llength $open] ? [join $open {, }] : {none}}]" : [join $bad {; }]}]
exit [expr {$ok ? 0 : 1}]
