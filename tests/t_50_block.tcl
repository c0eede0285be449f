# Block test: the sr8 shift register of wl_etl2_1 through the whole block flow, in this test's own
# folder (always a fresh ORFS run, also after `make block`: the runner runs tests in parallel and
# the result must follow from the committed inputs and `make lib` alone). Checks: ORFS completes
# with a clean detailed route; the hold cells are counted per register (holdcells.json, a figure,
# not a gate); setup and hold met at every characterised corner (typ, slow, fast) with the spec's SDC, derates and OpenRCX rules;
# DRC zero items; LVS match with every port; the files the timing really read agree with the spec.
# Then the gates on damaged inputs: timing just past zero slack on each side (setup and hold, by
# the clock uncertainty), a DRC error added to the GDS, a net swapped in the netlist, a port label
# removed.
source [file join [file dirname [info script]] lib.tcl]
set tcl [info nameofexecutable]
set flow [file join $wl::root flow]
set design sr8
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set run [t::casedir block $design]
set t0 [clock milliseconds]

lassign [t::gate $tcl [file join $flow block.tcl] -run $run $design] code out
set lines [split $out \n]
foreach l $lines { if {[string match "  *" $l]} { puts "    |$l" } }
proc line {name} {
    global lines
    return [lsearch -inline -regexp $lines "^(PASS|FAIL) $name:"]
}
foreach stage [list orfs_$design holdcells_$design {*}[lmap c [dict get [wl::spec] characterised] {format sta_%s $c}] gds_pins drc_$design lvs_$design] {
    set l [line $stage]
    t::check block_$stage [string match PASS* $l] [expr {$l eq "" ? "no result line (flow exit $code)" : $l}]
}
t::check block_flow [expr {$code == 0}] [format "block.tcl exit %d (%.0f s)" $code [expr {([clock milliseconds] - $t0) / 1000.0}]]
set odb [file join $run work results ihp-sg13g2 $design base 6_final.odb]
set gds [file join $run work results ihp-sg13g2 $design base 6_final.gds]
if {![file exists $odb] || ![file exists $gds]} {
    t::check block_results 0 "no routed result in $run: damaged cases not run"
    exit 0
}
t::must_pass block_spec_used $tcl [file join $flow spec_check.tcl] \
    -record [file join $run sta used.json] $design

# --- timing gate just past zero slack: the clock uncertainty moves every slack of its kind by
# the same amount. The kind under test is put 5 ps inside / past zero (the flow prints slacks to
# 1 ps); the other kind 100 ps inside, so each case depends on its own kind only.
set wns [dict create setup 1e9 hold 1e9]
foreach c [dict get [wl::spec] characterised] {
    if {[regexp {setup WNS (\S+) .* hold WNS (\S+) } [line sta_$c] -> s h]} {
        dict set wns setup [expr {min([dict get $wns setup], $s)}]
        dict set wns hold [expr {min([dict get $wns hold], $h)}]
    }
}
set sdc [wl::readfile [file join $wl::root block $design constraint.sdc]]
set spec [dict get [wl::spec] sdc]
foreach kind {setup hold} other {hold setup} {
    if {[dict get $wns $kind] > 1e8 || [dict get $wns $other] > 1e8} {
        t::check block_sta_${kind}_cases 0 "no WNS from the flow"; continue
    }
    foreach {case how delta} {inside must_pass -0.005 past must_fail 0.005} {
        set txt $sdc
        set n 0
        foreach {k d} [list $kind $delta $other -0.100] {
            set u [format %.4f [expr {[dict get $spec uncertainty_$k] + [dict get $wns $k] + $d}]]
            incr n [regsub -line "(set_clock_uncertainty -$k )\\S+" $txt "\\1$u" txt]
        }
        set d [t::casedir block sta_${kind}_$case]
        wl::writefile [file join $d constraint.sdc] $txt
        if {$n != 2} { t::check block_sta_${kind}_${case}_case 0 "uncertainty lines not found"; continue }
        t::$how block_sta_${kind}_$case $tcl [file join $flow block_sta.tcl] -odb $odb \
            -sdc [file join $d constraint.sdc] -run $d $design
    }
}

# --- DRC gate: a 0.10 um Metal1 square (M1.a is 0.16) in the empty die corner
set d [t::casedir block drc_damaged]
exec $python -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell(sys.argv[3])
top.shapes(ly.layer(8, 0)).insert(db.DBox(0.5, 0.5, 0.6, 0.6))
ly.write(sys.argv[2])
} $gds [file join $d $design.gds] $design
t::must_fail block_drc_damaged $tcl [file join $flow block_signoff.tcl] -odb $odb \
    -gds [file join $d $design.gds] -skip lvs -run $d $design

# --- LVS gate: two nets of the first register swapped in the routed netlist
set d [t::casedir block lvs_damaged]
set good [file join $run signoff $design.routed.cdl]
set swapped 0
set out {}
foreach l [split [wl::readfile $good] \n] {
    if {!$swapped && [regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(.*\mwl_etl2_1)\s*$} $l -> inst a b rest]} {
        set l "$inst $b $a $rest"
        set swapped 1
    }
    lappend out $l
}
wl::writefile [file join $d $design.routed.cdl] [join $out \n]
t::check block_lvs_case $swapped "a wl_etl2_1 instance with two nets swapped in [file tail $good]"
t::must_fail block_lvs_damaged $tcl [file join $flow block_signoff.tcl] -odb $odb \
    -cdl [file join $d $design.routed.cdl] -skip drc -run $d $design

# --- port labels: the din label removed; the label check and LVS's port check must each catch it
set d [t::casedir block pins_damaged]
exec $python -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell(sys.argv[3])
for li in ly.layer_indexes():
    gone = [s for s in top.shapes(li).each() if s.is_text() and s.text.string == "din"]
    for s in gone:
        top.shapes(li).erase(s)
ly.write(sys.argv[2])
} $gds [file join $d $design.gds] $design
t::must_fail block_pins_damaged $tcl [file join $flow block_signoff.tcl] -odb $odb \
    -gds [file join $d $design.gds] -skip {drc lvs} -run $d $design
set d2 [t::casedir block pins_damaged_lvs]
lassign [t::gate $tcl [file join $flow block_signoff.tcl] -odb $odb \
    -gds [file join $d $design.gds] -skip drc -run $d2 $design] code out
set l [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL) lvs_}]
t::check block_pins_damaged_lvs [string match "FAIL*ports missing*din*" $l] "exit $code; $l"
exit 0
