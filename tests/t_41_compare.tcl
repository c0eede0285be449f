# Comparison with the kit register (flow/compare.tcl) and the open-figures consistency check
# (flow/openfig_check.tcl). Does not fail because ours is worse than the kit; fails when the bench
# does not reproduce the kit register's KIT-NOTES figures within 3 %, when the two energy methods
# differ by more than 1 %, when the table is not produced, or when OPEN-FIGURES.md does not hold
# exactly one row per figure not yet beaten.
source [file join [file dirname [info script]] lib.tcl]
package require json

set flow [file join $wl::root flow]
set dir [t::casedir compare bench]
lassign [t::gate tclsh $flow/compare.tcl --corner typ --run_dir $dir] code out
t::check compare_runs [expr {$code == 0}] "exit $code; [t::last $out]"
set jf [file join $dir compare.json]
if {![file exists $jf]} {
    t::check compare_json 0 "no $jf"
    exit 0
}
set j [json::json2dict [wl::readfile $jf]]

# the kit register reproduced within 3 % of each KIT-NOTES figure
dict for {k v} [dict get $j kit_reproduction] {
    set dev [dict get $v dev_pct]
    t::check kit_repro_$k [expr {abs($dev) <= 3.0}] [format "bench %.4g vs KIT-NOTES %.4g (%+.2f %%, 3 %% allowed)" [dict get $v bench] [dict get $v notes] $dev]
}
# energy: integral of the supply current vs the in-circuit integrator, every window, both cells
dict for {who ws} [dict get $j energy_methods] {
    dict for {w v} $ws {
        set dev [dict get $v dev_pct]
        t::check energy_methods_${who}_$w [expr {abs($dev) <= 1.0}] [format "integ i() %.4g fJ, integrator %.4g fJ (%+.3f %%, 1 %% allowed)" [dict get $v integ_i_fJ] [dict get $v integrator_fJ] $dev]
    }
}
# the table
set md [file join $dir compare.md]
set rows [expr {[file exists $md] ? [regexp -all -line {^\| [^-].* \| (yes|no) \|$} [wl::readfile $md]] : 0}]
t::check compare_table [expr {$rows == [llength [dict get $j figures]] && $rows >= 6}] "$rows figure rows in $md"
foreach f [dict get $j figures] {
    puts [format "INFO %-18s ours %8.4g  kit %8.4g %s  better: %s" [dict get $f name] [dict get $f ours] [dict get $f kit] [dict get $f unit] [dict get $f better]]
}

# OPEN-FIGURES.md of the repo against these figures
t::must_pass openfig_repo tclsh $flow/openfig_check.tcl --json $jf

# just-past cases on synthetic figures: two not beaten (a, b), one beaten (c)
set cd [t::casedir compare openfig]
set fj [file join $cd figures.json]
wl::writefile $fj {{"figures": [
 {"name": "fig_a", "unit": "ps", "ours": 290, "kit": 249, "better": false},
 {"name": "fig_b", "unit": "fF", "ours": 4.41, "kit": 4.41, "better": false},
 {"name": "fig_c", "unit": "fJ", "ours": 5.8, "kit": 26.3, "better": true}]}
}
set head "# Open figures\n\n| figure | ours vs kit | note |\n|---|---|---|\n"
set ra "| compare.fig_a | 290 vs 249 ps | x |\n"
set rb "| `compare.fig_b` | 4.41 vs 4.41 fF | equal is not better |\n"
set rc "| compare.fig_c | 5.8 vs 26.3 fJ | beaten |\n"
wl::writefile $cd/exact.md $head$ra$rb
wl::writefile $cd/missing.md $head$ra
wl::writefile $cd/extra.md $head$ra$rb$rc
wl::writefile $cd/unknown.md $head$ra$rb[string map {fig_a fig_z} $ra]
t::must_pass openfig_exact tclsh $flow/openfig_check.tcl --json $fj --open $cd/exact.md
t::must_fail openfig_missing_row tclsh $flow/openfig_check.tcl --json $fj --open $cd/missing.md
t::must_fail openfig_row_for_beaten tclsh $flow/openfig_check.tcl --json $fj --open $cd/extra.md
t::must_fail openfig_unknown_row tclsh $flow/openfig_check.tcl --json $fj --open $cd/unknown.md
t::must_fail openfig_no_file tclsh $flow/openfig_check.tcl --json $fj --open $cd/none.md
exit 0
