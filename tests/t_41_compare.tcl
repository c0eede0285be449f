# Comparison with the kit register (flow/compare.tcl) and the open-figures consistency check
# (flow/openfig_check.tcl). Does not fail because ours is worse than the kit; fails when the two
# sides of a table were not extracted by one recipe (flow/recipe_check.tcl: header kind and recipe
# id), when the bench does not reproduce the kit register's KIT-NOTES figures within 3 % (C-only
# run, as KIT-NOTES), when the tables are not produced, or when OPEN-FIGURES.md does not hold
# exactly one row per figure not yet beaten. The energy cross-check is tests/t_42_energy_xcheck.tcl.
source [file join [file dirname [info script]] lib.tcl]
package require json

set flow [file join $wl::root flow]
# the comparison of the build (make compare: build/compare), as the README's test command makes it
set dir [file join $wl::build compare]
set jf [file join $dir compare.json]
if {![file exists $jf]} {
    t::check compare_json 0 "no $jf (make compare)"
    exit 0
}
set j [json::json2dict [wl::readfile $jf]]
t::check compare_ok [dict get $j ok] "compare.tcl's own verdict (one recipe per table, kit reproduced)"

# the kit register reproduced within 3 % of each KIT-NOTES figure
dict for {k v} [dict get $j kit_reproduction] {
    set dev [dict get $v dev_pct]
    t::check kit_repro_$k [expr {abs($dev) <= 3.0}] [format "bench %.4g vs KIT-NOTES %.4g (%+.2f %%, 3 %% allowed)" [dict get $v bench] [dict get $v notes] $dev]
}
# both sides of each table by one recipe, the recipe's kind first
source [file join $flow lib extraction.tcl]
set ext [wl::extraction]
foreach {v k} [list pex [dict get $ext recipe] alt [dict get $ext other]] {
    set e [dict get $j extraction $v]
    t::check compare_one_recipe_$v [expr {[dict get $e same] && [dict get $e kind] eq $k}] "[dict get $e kind]: [dict get $e detail]"
}
# the tables: the recipe's and the other kind's, one row per figure each
set md [file join $dir compare.md]
set txt [expr {[file exists $md] ? [wl::readfile $md] : ""}]
set rows [regexp -all -line {^\| [^-|].* \| (yes|no) \|$} $txt]
set nf [llength [dict get $j figures]]
t::check compare_tables [expr {$rows == 2 * $nf && $nf >= 6 && [string match "*## Both cells extracted by the recipe*## Both cells extracted by the other kind*" $txt]}] \
    "$rows figure rows in $md ($nf figures, two tables)"
foreach f [dict get $j figures] {
    puts [format "INFO %-18s ours %8.4g  kit %8.4g %s  target <= %.2f x: %s  (other kind: ours %8.4g  kit %8.4g)" [dict get $f name] \
        [dict get $f ours] [dict get $f kit] [dict get $f unit] [dict get $f target_ratio] [expr {[dict get $f met] ? "met" : "not met"}] \
        [dict get $f ours_alt] [dict get $f kit_alt]]
}

# the recipe check itself: same recipe passes; kinds differ, no header, another recipe fail
set rc [list [info nameofexecutable] [file join $flow recipe_check.tcl]]
set kp [file join $dir kitext sg13g2_dfrbpq_1.pex.spice]
set ka [file join $dir kitext sg13g2_dfrbpq_1.alt.spice]
set op [wl::view wl_etl2_1 pex]
set rd [t::casedir compare recipe]
t::must_pass recipe_same {*}$rc --kind [dict get $ext recipe] $op $kp
t::must_fail recipe_kinds_differ {*}$rc $op $ka
t::must_fail recipe_wrong_kind {*}$rc --kind [dict get $ext other] $op $kp
set lines [split [wl::readfile $kp] \n]
wl::writefile $rd/noheader.spice [join [lrange $lines 1 end] \n]
t::must_fail recipe_no_header {*}$rc $op $rd/noheader.spice
wl::writefile $rd/other.spice [join [lreplace $lines 0 0 [regsub {recipe \S+$} [lindex $lines 0] {recipe 000000000000}]] \n]
t::must_fail recipe_other_id {*}$rc $op $rd/other.spice

# OPEN-FIGURES.md of the repo: tests/t_90_openfig.tcl (after every figure's source is written)

# just-past cases on synthetic figures: two not beaten (a, b), one beaten (c); d, e against their
# target (1.1 x kit): d 0.1 % past it (open), e 0.1 % inside (met)
set cd [t::casedir compare openfig]
set fj [file join $cd figures.json]
wl::writefile $fj {{"figures": [
 {"name": "fig_a", "unit": "ps", "ours": 290, "kit": 249, "better": false},
 {"name": "fig_b", "unit": "fF", "ours": 4.41, "kit": 4.41, "better": false},
 {"name": "fig_c", "unit": "fJ", "ours": 5.8, "kit": 26.3, "better": true},
 {"name": "fig_d", "unit": "ps", "ours": 275.275, "kit": 250, "target_ratio": 1.1, "better": false},
 {"name": "fig_e", "unit": "ps", "ours": 274.725, "kit": 250, "target_ratio": 1.1, "better": false}]}
}
set head "# Open figures\n\n| figure | ours vs kit | note |\n|---|---|---|\n"
set ra "| compare.fig_a | 290 vs 249 ps | x |\n"
set rb "| `compare.fig_b` | 4.41 vs 4.41 fF | equal is not better |\n"
set rc "| compare.fig_c | 5.8 vs 26.3 fJ | beaten |\n"
set rd_ "| compare.fig_d | 275.275 vs target 275 ps | 0.1 % past |\n"
set re "| compare.fig_e | 274.725 vs target 275 ps | 0.1 % inside |\n"
wl::writefile $cd/exact.md $head$ra$rb$rd_
wl::writefile $cd/missing.md $head$ra$rd_
wl::writefile $cd/missing_target.md $head$ra$rb
wl::writefile $cd/extra.md $head$ra$rb$rc$rd_
wl::writefile $cd/extra_target.md $head$ra$rb$rd_$re
wl::writefile $cd/unknown.md $head$ra$rb$rd_[string map {fig_a fig_z} $ra]
set oc [list tclsh $flow/openfig_check.tcl --json $fj --repath none --block none]
t::must_pass openfig_exact {*}$oc --open $cd/exact.md
t::must_fail openfig_missing_row {*}$oc --open $cd/missing.md
t::must_fail openfig_missing_row_target_past {*}$oc --open $cd/missing_target.md
t::must_fail openfig_row_for_beaten {*}$oc --open $cd/extra.md
t::must_fail openfig_row_for_target_met {*}$oc --open $cd/extra_target.md
t::must_fail openfig_unknown_row {*}$oc --open $cd/unknown.md
t::must_fail openfig_no_file {*}$oc --open $cd/none.md

# the two other sources: the hold margin (target >= 100 ps) 10 ps short needs a row, at 100 none;
# hold cells per sr8 stage (target <= 1): 2 needs a row, 1 none
wl::writefile $cd/repath.json {{"cells": {"cx": {"typ": {"margin_ps": 90}, "slow": {"margin_ps": 100}}}}}
wl::writefile $cd/block.json {{"design": "bx", "max_per_stage": 2}}
wl::writefile $cd/block1.json {{"design": "bx", "max_per_stage": 1}}
set r90 "| repath.cx_typ_margin_ps | 90 ps | x |\n"
set r100 "| repath.cx_slow_margin_ps | 100 ps | x |\n"
set rbk "| block.bx_hold_cells_per_stage | 2 | x |\n"
wl::writefile $cd/src_exact.md $head$ra$rb$rd_$r90$rbk
wl::writefile $cd/src_no90.md $head$ra$rb$rd_$rbk
wl::writefile $cd/src_100.md $head$ra$rb$rd_$r90$r100$rbk
wl::writefile $cd/src_nob.md $head$ra$rb$rd_$r90
set os [list tclsh $flow/openfig_check.tcl --json $fj --repath $cd/repath.json]
t::must_pass openfig_sources_exact {*}$os --block $cd/block.json --open $cd/src_exact.md
t::must_fail openfig_margin_10ps_short_no_row {*}$os --block $cd/block.json --open $cd/src_no90.md
t::must_fail openfig_margin_at_target_row {*}$os --block $cd/block.json --open $cd/src_100.md
t::must_fail openfig_hold_cells_2_no_row {*}$os --block $cd/block.json --open $cd/src_nob.md
t::must_pass openfig_hold_cells_1_no_row {*}$os --block $cd/block1.json --open $cd/src_nob.md
t::must_fail openfig_source_missing {*}$os --block $cd/nonesuch.json --open $cd/src_exact.md
exit 0
