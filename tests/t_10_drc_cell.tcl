# Kit DRC gate (flow/drc.tcl: run_drc.py with the extra rules, zero items) on wl_etl2_1:
#   the real cell passes with --max 0 (zero items; Magic's own DRC of the export agrees: 0);
#   a copy with one Metal1 space 0.01 um under M1.b (tests/cases/cell_m1_space.tcl) is caught with
#   --max 0 as exactly one M1.b item (Magic's DRC flags it too); just past the limit on each side:
#   the same copy passes with --max equal to its count and fails one below.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] cases cell_cases.tcl]
set cell wl_etl2_1
set drc [list [info nameofexecutable] [file join $wl::root flow drc.tcl]]
set gds [wl::view $cell gds]

t::must_pass "drc $cell: real cell, --max 0" {*}$drc --gds $gds --top $cell \
    --run_dir [t::casedir drc_cell real]
set n [cellcase::magic_drc [file join [file dirname $gds] $cell.magic_drc.txt]]
t::check "magic drc $cell: real cell" [expr {$n == 0}] "Magic drc(full) $n items (export)"

set dir [cellcase::make drc_cell cell_m1_space $cell]
set rd [file join $dir drc]
lassign [t::gate {*}$drc --gds [file join $dir $cell.gds] --top $cell --run_dir $rd --max 0] code out
set n -1
regexp {(\d+) items} [t::last $out] -> n
t::check "drc $cell: M1 space 0.17 caught, --max 0" \
    [expr {$code == 1 && $n == 1 && [string match "*M1.b (1)*" $out]}] "exit $code; [t::last $out]"
if {$n > 0} {
    t::must_pass "drc $cell: M1 space 0.17, --max $n (its count)" {*}$drc --gds [file join $dir $cell.gds] \
        --top $cell --run_dir $rd --max $n --reuse
    t::must_fail "drc $cell: M1 space 0.17, --max [expr {$n - 1}] (one below)" {*}$drc \
        --gds [file join $dir $cell.gds] --top $cell --run_dir $rd --max [expr {$n - 1}] --reuse
}
set m [cellcase::magic_drc [file join $dir magic_drc.txt]]
set why [wl::readfile [file join $dir magic_drc.txt]]
t::check "magic drc $cell: M1 space 0.17 caught" [expr {$m >= 1 && [string match *M1.b* $why]}] \
    "Magic drc(full) $m items: [string map {\n { | }} [string trim $why]]"
