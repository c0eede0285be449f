# Independent re-simulation (flow/resim.tcl) of wl_etl2_1 against the characterised Liberty:
# the real Liberty passes at every characterised corner (typ, slow, fast); damaged copies (delay x2, x0.5, cell_rise/cell_fall
# swapped, setup/hold swapped, hold halved, min pulse width halved, CLK capacitance min-for-max,
# D capacitance 6 % low (4 % passes)) fail at the entry they damage; a CLK->Q value 5.5 % off the measurement (beyond
# 2 ps) fails, 4.5 % passes; a min pulse width 10.5 % off fails, 9.5 % passes.
# Time: the corners run at once (one resim process each, each one ngspice at a time, about 3-4 min
# cold); the damaged copies start when typ is done and reuse its ngspice results (cache:
# identical decks are not re-run), so they cost no simulation. At most nproc / 2 processes.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] libdamage.tcl]
package require json

set cell wl_etl2_1
set flow [file join $wl::root flow]
set netlist [wl::view $cell pex]
set cache [t::casedir resim cache]

# ---- at most 2 resim processes at once; results by name: {exit-code output measured.json} ----
# at most half the cores at once: the runner runs other test files beside this one
namespace eval job { variable queue {}; variable running 0; variable max [expr {max(1, [exec nproc] / 2)}]; variable tick 0 }
proc job::pump {} {
    variable queue; variable running; variable max
    while {$running < $max && [llength $queue]} {
        set queue [lassign $queue j]
        lassign $j name cmd
        set ch [open "|[list {*}$cmd] 2>@1" r]
        fconfigure $ch -blocking 0
        set ::jobout($name) ""
        fileevent $ch readable [list job::collect $name $ch]
        incr running
    }
}
proc job::collect {name ch} {
    variable running; variable tick
    append ::jobout($name) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
    }
    regsub {\n?child process exited abnormally$} $::jobout($name) {} out
    set ::jobres($name) [list $code $out]
    incr running -1
    incr tick
    job::pump
}
proc job::result {name} {
    while {![info exists ::jobres($name)]} { vwait job::tick }
    return $::jobres($name)
}
proc resim {lib corner case} {
    global flow cell netlist cache
    set d [t::casedir resim $case]
    file delete [file join $d measured.json]
    lappend job::queue [list $case [list [info nameofexecutable] $flow/resim.tcl --cell $cell --corner $corner --lib $lib \
        --netlist $netlist --run_dir $d --cache $cache]]
    job::pump
    return [file join $d measured.json]
}

# WL_RESIM_LIBDIR: another folder of <libname>.lib files (development before `make lib`)
set libdir [expr {[info exists ::env(WL_RESIM_LIBDIR)] ? $::env(WL_RESIM_LIBDIR) : [file join $wl::build lib]}]
set reallib {}
foreach corner [dict get [wl::spec] characterised] {
    set lib [file join $libdir [dict get [wl::corner $corner] lib].lib]
    if {![file exists $lib]} { t::check resim_real_$corner 0 "no Liberty $lib (make lib)"; continue }
    dict set reallib $corner [list $lib [resim $lib $corner real_$corner]]
}
proc real_result {corner} {
    global reallib
    if {![dict exists $reallib $corner]} return
    lassign [job::result real_$corner] code out
    foreach l [split $out \n] { if {[string match "FAIL *" $l] || [string match "INFO calibration*" $l]} { puts "INFO $corner: $l" } }
    t::check resim_real_$corner [expr {$code == 0}] "exit $code; [t::last $out]"
}
real_result typ
if {![dict exists $reallib typ] || ![file exists [lindex [dict get $reallib typ] 1]]} {
    t::check resim_damage 0 "no typ measurement to damage against"
    foreach c [dict get [wl::spec] characterised] { if {$c ne "typ"} { real_result $c } }
    exit 0
}
lassign [dict get $reallib typ] lib mj
set J [json::json2dict [wl::readfile $mj]]
set meas [dict get $J measured]
set libv [dict get $meas liberty]
set text [wl::readfile $lib]

# a damaged copy must fail with exit 1 AND fail at the entry it damages; the inside copies pass
set cases {}
proc damaged {case txt expect} {
    set f [file join [t::casedir resim damage] $case.lib]
    wl::writefile $f $txt
    resim $f typ dmg_$case
    lappend ::cases [list damage $case $expect]
}
proc undamaged {case txt} {
    set f [file join [t::casedir resim damage] $case.lib]
    wl::writefile $f $txt
    resim $f typ dmg_$case
    lappend ::cases [list inside $case ""]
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
set t2 [ld::scale $text $cell CLK min_pulse_width rise_constraint 0.5]
damaged mpw_halved [ld::scale $t2 $cell CLK min_pulse_width fall_constraint 0.5] min_pulse_width
# CLK capacitance: the smallest of the measured edges / states instead of the largest
set am [dict get $meas arc]
set cmin [tcl::mathfunc::min {*}[lmap k [dict keys $am ckq_*_pF] {dict get $am $k}]]
damaged clk_cap_min_for_max [ld::pin_attr $text $cell CLK capacitance [format %.6g $cmin]] capacitance_CLK
# D capacitance: D drives one small inverter, so its charge hardly depends on the stored state
# (min and max within 1 %) and a min-for-max swap moves nothing; the 5 % limit itself instead:
# the worst case measured x 0.94 fails, x 0.96 passes (CLK above covers min-for-max)
set dq [lmap k {dq_rise_pF dq_fall_pF dq1_rise_pF dq1_fall_pF} {dict get $am $k}]
set dmax [tcl::mathfunc::max {*}$dq]
t::check resim_d_cap_states [expr {[tcl::mathfunc::min {*}$dq] > 0.95 * $dmax}] \
    [format "D pin charge over the stored states %s pF: within 5 %% (else a min-for-max case belongs here)" [lmap v $dq {format %.5f $v}]]
damaged d_cap_6pct_low [ld::pin_attr $text $cell D capacitance [format %.6g [expr {0.94 * $dmax}]]] capacitance_D
undamaged d_cap_4pct_low [ld::pin_attr $text $cell D capacitance [format %.6g [expr {0.96 * $dmax}]]]

# just past the CLK->Q limit (5 % here, 2 ps is smaller): the table scaled so that its value at
# the measured point is the measured CLK->Q times 1.055 / 0.945 (fail) or 1.045 / 0.955 (pass)
foreach {arc f} {cell_rise 1.055 cell_rise 0.945 cell_fall 1.055 cell_fall 0.945} {
    set m [dict get $am ${arc}_ns]
    t::check resim_margin_${arc}_$f [expr {0.055 * $m > 0.002}] [format "5.5 %% of %.4f ns is beyond 2 ps" $m]
    set k [expr {$f * $m / [dict get $libv $arc]}]
    damaged ${arc}_[expr {$f > 1 ? "plus" : "minus"}]5.5pct [ld::scale $text $cell Q rising_edge $arc $k] $arc
}
# (both arcs moved the same way: moved apart they would swap a rise/fall order the bench measures,
# which the ordering rule rightly fails once rise and fall differ by a few percent)
foreach {fr ff} {1.045 1.045 0.955 0.955} {
    set kr [expr {$fr * [dict get $am cell_rise_ns] / [dict get $libv cell_rise]}]
    set kf [expr {$ff * [dict get $am cell_fall_ns] / [dict get $libv cell_fall]}]
    set t2 [ld::scale $text $cell Q rising_edge cell_rise $kr]
    undamaged clkq_rise${fr}_fall$ff [ld::scale $t2 $cell Q rising_edge cell_fall $kf]
}
# just past the min pulse width limit (10 %; 15 ps is smaller for the high pulse): the high-pulse
# table scaled so that its value at the measured point is the measured width x 1.105 / 0.895
# (fail) or x 1.095 / 0.905 (pass)
set mh [dict get $meas min_pulse_width high value_ns]
t::check resim_margin_mpw_high [expr {0.10 * $mh > 0.015}] [format "10 %% of %.4f ns is beyond 15 ps" $mh]
foreach f {1.105 0.895 1.095 0.905} {
    set t2 [ld::scale $text $cell CLK min_pulse_width rise_constraint [expr {$f * $mh / [dict get $libv mpw_high]}]]
    if {abs($f - 1) > 0.1} { damaged mpw_high_x$f $t2 min_pulse_width_high } else { undamaged mpw_high_x$f $t2 }
}

foreach c $cases {
    lassign $c kind case expect
    lassign [job::result dmg_$case] code out
    if {$kind eq "damage"} {
        set hit [regexp -line "^FAIL resim_$expect" $out]
        t::check resim_damage_$case [expr {$code == 1 && $hit}] "exit $code (1 expected), FAIL resim_$expect [expr {$hit ? "seen" : "missing"}]; [t::last $out]"
    } else {
        t::check resim_inside_$case [expr {$code == 0}] "exit $code (0 expected); [t::last $out]"
    }
}
foreach c [dict get [wl::spec] characterised] { if {$c ne "typ"} { real_result $c } }
exit 0
