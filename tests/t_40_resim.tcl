# Independent re-simulation (flow/resim.tcl) of wl_etl2_1 against the characterised Liberty:
# the real Liberty passes at typ and slow; damaged copies (delay x2, x0.5, cell_rise/cell_fall
# swapped, setup/hold swapped, hold halved, CLK capacitance min-for-max) fail at the entry they
# damage; a CLK->Q value 5.5 % off the measurement (beyond 2 ps) fails, 4.5 % passes.
# Damaged copies reuse the typ run's ngspice results (cache: identical decks are not re-run).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] libdamage.tcl]
package require json

set cell wl_etl2_1
set flow [file join $wl::root flow]
set netlist [wl::view $cell pex]
set cache [t::casedir resim cache]

proc resim {lib corner case} {
    global flow cell netlist cache
    set d [t::casedir resim $case]
    return [concat [t::gate tclsh $flow/resim.tcl --cell $cell --corner $corner --lib $lib \
        --netlist $netlist --run_dir $d --cache $cache] [list [file join $d measured.json]]]
}

# WL_RESIM_LIBDIR: another folder of <libname>.lib files (development before `make lib`)
set libdir [expr {[info exists ::env(WL_RESIM_LIBDIR)] ? $::env(WL_RESIM_LIBDIR) : [file join $wl::build lib]}]
set reallib {}
foreach corner {typ slow} {
    set lib [file join $libdir [dict get [wl::corner $corner] lib].lib]
    if {![file exists $lib]} { t::check resim_real_$corner 0 "no Liberty $lib (make lib)"; continue }
    lassign [resim $lib $corner real_$corner] code out mj
    foreach l [split $out \n] { if {[string match "FAIL *" $l]} { puts "INFO $corner: $l" } }
    t::check resim_real_$corner [expr {$code == 0}] "exit $code; [t::last $out]"
    dict set reallib $corner [list $lib $mj]
}
if {![dict exists $reallib typ] || ![file exists [lindex [dict get $reallib typ] 1]]} {
    t::check resim_damage 0 "no typ measurement to damage against"
    exit 0
}
lassign [dict get $reallib typ] lib mj
set J [json::json2dict [wl::readfile $mj]]
set meas [dict get $J measured]
set libv [dict get $meas liberty]
set text [wl::readfile $lib]

# a damaged copy must fail with exit 1 AND fail at the entry it damages
proc damaged {case txt expect} {
    set f [file join [t::casedir resim damage] $case.lib]
    wl::writefile $f $txt
    lassign [resim $f typ dmg_$case] code out
    set hit [regexp -line "^FAIL resim_$expect" $out]
    t::check resim_damage_$case [expr {$code == 1 && $hit}] "exit $code (1 expected), FAIL resim_$expect [expr {$hit ? "seen" : "missing"}]; [t::last $out]"
}
proc undamaged {case txt} {
    set f [file join [t::casedir resim damage] $case.lib]
    wl::writefile $f $txt
    lassign [resim $f typ dmg_$case] code out
    t::check resim_inside_$case [expr {$code == 0}] "exit $code (0 expected); [t::last $out]"
}
proc both {txt k} {
    set txt [ld::scale $txt wl_etl2_1 Q rising_edge cell_rise $k]
    return [ld::scale $txt wl_etl2_1 Q rising_edge cell_fall $k]
}
damaged delay_x2 [both $text 2.0] cell_rise
damaged delay_x0.5 [both $text 0.5] cell_rise
damaged rise_fall_swapped [ld::swap $text $cell Q rising_edge cell_rise rising_edge cell_fall] cell_
set t2 [ld::swap $text $cell D setup_rising rise_constraint hold_rising rise_constraint]
damaged setup_hold_swapped [ld::swap $t2 $cell D setup_rising fall_constraint hold_rising fall_constraint] setup_rising
set t2 [ld::scale $text $cell D hold_rising rise_constraint 0.5]
damaged hold_halved [ld::scale $t2 $cell D hold_rising fall_constraint 0.5] hold_rising
# CLK capacitance: the smallest of the measured edges / states instead of the largest
set am [dict get $meas arc]
set cmin [tcl::mathfunc::min {*}[lmap k [dict keys $am ckq_*_pF] {dict get $am $k}]]
damaged clk_cap_min_for_max [ld::pin_attr $text $cell CLK capacitance [format %.6g $cmin]] capacitance_CLK

# just past the CLK->Q limit (5 % here, 2 ps is smaller): the table scaled so that its value at
# the measured point is the measured CLK->Q times 1.055 / 0.945 (fail) or 1.045 / 0.955 (pass)
foreach {arc f} {cell_rise 1.055 cell_rise 0.945 cell_fall 1.055 cell_fall 0.945} {
    set m [dict get $am ${arc}_ns]
    t::check resim_margin_${arc}_$f [expr {0.055 * $m > 0.002}] [format "5.5 %% of %.4f ns is beyond 2 ps" $m]
    set k [expr {$f * $m / [dict get $libv $arc]}]
    damaged ${arc}_[expr {$f > 1 ? "plus" : "minus"}]5.5pct [ld::scale $text $cell Q rising_edge $arc $k] $arc
}
foreach {fr ff} {1.045 0.955 0.955 1.045} {
    set kr [expr {$fr * [dict get $am cell_rise_ns] / [dict get $libv cell_rise]}]
    set kf [expr {$ff * [dict get $am cell_fall_ns] / [dict get $libv cell_fall]}]
    set t2 [ld::scale $text $cell Q rising_edge cell_rise $kr]
    undamaged clkq_rise${fr}_fall$ff [ld::scale $t2 $cell Q rising_edge cell_fall $kf]
}
exit 0
