# The damaged Liberty copies of tests/t_40_resim.tcl (sourced by it: cell, CK, DP, QP, text = the typ
# Liberty, M = its measurements). Each damaged copy must fail with exit 1 AND fail at the entry
# type it damages; each just-inside copy must pass.
set cases {}
proc damaged {case txt expect} {
    global cell
    set f [file join [t::casedir resim $cell damage] $case.lib]
    wl::writefile $f $txt
    resim $cell $f typ dmg_$case
    lappend ::cases [list damage $case $expect]
}
proc undamaged {case txt} {
    global cell
    set f [file join [t::casedir resim $cell damage] $case.lib]
    wl::writefile $f $txt
    resim $cell $f typ dmg_$case
    lappend ::cases [list inside $case ""]
}
proc arcs {txt cmd} {
    global cell QP
    foreach t {cell_rise cell_fall} { set txt [ld::entries $txt $cell $QP rising_edge $t $cmd] }
    return $txt
}
proc times {k i j v} { expr {$v * $k} }

# ---- whole tables ----
damaged delay_x2 [arcs $text {times 2.0}] cell_rise
damaged delay_x0.5 [arcs $text {times 0.5}] cell_rise
damaged rise_fall_swapped [ld::swap $text $cell $QP rising_edge cell_rise rising_edge cell_fall] cell_
set t2 [ld::swap $text $cell $DP setup_rising rise_constraint hold_rising rise_constraint]
damaged setup_hold_swapped [ld::swap $t2 $cell $DP setup_rising fall_constraint hold_rising fall_constraint] setup_rising
set t2 [ld::scale $text $cell $DP hold_rising rise_constraint 0.5]
damaged hold_halved [ld::scale $t2 $cell $DP hold_rising fall_constraint 0.5] hold_rising
set t2 [ld::scale $text $cell $CK min_pulse_width rise_constraint 0.5]
damaged mpw_halved [ld::scale $t2 $cell $CK min_pulse_width fall_constraint 0.5] min_pulse_width
# Q internal power x2 (the arc's rise and fall tables)
proc qpower {txt k} {
    global cell QP
    foreach tab {rise_power fall_power} {
        set re "internal_power\\s*\\(\\s*\\)\\s*\\x7b"
        set c [ld::one $txt [list 0 [string length $txt]] "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b"]
        set p [ld::one $txt $c "pin\\s*\\(\\s*\"?$QP\"?\\s*\\)\\s*\\x7b"]
        set g [ld::one $txt $p $re]
        set t [ld::one $txt $g "\\m$tab\\s*\\(\[^)\]*\\)\\s*\\x7b"]
        lassign [ld::values $txt $t] a b
        set inner [string range $txt $a $b]
        set sp [regexp -all -inline -indices {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $inner]
        foreach s [lreverse $sp] { lassign $s x y; set inner [string replace $inner $x $y [format %.6g [expr {[string range $inner $x $y] * $k}]]] }
        set txt [string replace $txt $a $b $inner]
    }
    return $txt
}
damaged q_power_x2 [qpower $text 2.0] internal_power
# CLK capacitance: the smallest of the measured edges / states instead of the largest
set ckq {}
foreach p [dict get $M arc] { dict for {k v} $p { if {[string match ckq_*_pF $k]} { lappend ckq $v } } }
damaged clk_cap_min_for_max [ld::pin_attr $text $cell $CK capacitance [format %.6g [tcl::mathfunc::min {*}$ckq]]] capacitance_$CK
# cell leakage: the smallest state's instead of the mean / largest
set lk [dict values [dict get $M leakage_W]]
damaged leakage_min_for_max [ld::cell_attr $text $cell cell_leakage_power [format %.6g [expr {[tcl::mathfunc::min {*}$lk] / 1e-12}]]] leakage_power
# D capacitance: the worst case measured x 0.94 fails, x 0.96 passes
set dq {}
foreach p [dict get $M d] { dict for {k v} [dict get $p bit0] { if {[string match dq_*_pF $k]} { lappend dq $v } } }
set dmax [tcl::mathfunc::max {*}$dq]
damaged d_cap_6pct_low [ld::pin_attr $text $cell $DP capacitance [format %.6g [expr {0.94 * $dmax}]]] capacitance_$DP
undamaged d_cap_4pct_low [ld::pin_attr $text $cell $DP capacitance [format %.6g [expr {0.96 * $dmax}]]]

# ---- parts of tables ----
# every hold entry halved except the first of each table
proc half_but_first {i j v} { expr {$i == 0 && $j == 0 ? $v : $v * 0.5} }
set t2 [ld::entries $text $cell $DP hold_rising rise_constraint half_but_first]
damaged hold_halved_but_first [ld::entries $t2 $cell $DP hold_rising fall_constraint half_but_first] hold_rising
# CLK->Q at the two heaviest loads x0.6
proc heavy {k n i j v} { expr {$j >= $n - 2 ? $v * $k : $v} }
set ncol 0
foreach p [dict get $M arc] { set ncol [expr {max($ncol, [dict get $p j] + 1)}] }
damaged heavy_loads_x0.6 [arcs $text [list heavy 0.6 $ncol]] cell_rise
# the heaviest column scaled so that the entry at the heaviest, slowest point is the measurement
# x 1.055 / 0.945 (fail: 5 % and 2 ps is the limit) or x 1.045 / 0.955 (pass); both arcs moved
# the same way (apart they would swap a rise/fall order the bench measures)
set last [lindex [lsort -command {apply {{a b} {expr {[dict get $a i] + [dict get $a j] - [dict get $b i] - [dict get $b j]}}}} [dict get $M arc]] end]
proc column {k col i j v} { expr {$j == $col ? $v * $k : $v} }
foreach f {1.055 0.945 1.045 0.955} {
    set t2 $text
    foreach arc {cell_rise cell_fall} {
        set lv [dict get $M liberty bit0 $arc [dict get $last i],[dict get $last j]]
        set mv [dict get $last bit0 ${arc}_ns]
        set t2 [ld::entries $t2 $cell $QP rising_edge $arc [list column [expr {$f * $mv / $lv}] [dict get $last j]]]
    }
    if {abs($f - 1) > 0.05} { damaged heavy_column_x$f $t2 cell_ } else { undamaged heavy_column_x$f $t2 }
}

# ---- a band's edges at a point that is not the first ----
# the entry v whose band edge v - tol(v) (side -1) or v + tol(v) (side +1) equals target
proc entry_for {edge side} {
    foreach v [list [expr {$edge - $side * 10e-12}] [expr {$edge / (1 + $side * 0.1)}] [expr {$edge / (1 - $side * 0.1)}]] {
        set tol [expr {max(0.1 * abs($v), 10e-12)}]
        if {abs($v + $side * $tol - $edge) < 1e-15} { return $v }
    }
    error "no entry for edge $edge"
}
proc set_entry {ii jj new i j v} { expr {$i == $ii && $j == $jj ? $new : $v} }
# kind: setup_rise ... (constraint points) or high/low (min pulse width); the point's measured
# bracket [lo, hi] (hi: the passing end)
proc band_cases {name expect pin ttype table pt res} {
    global text cell
    set hi [dict get $res value]; set lo [expr {$hi - [dict get $res resolution]}]
    lassign $pt i j
    foreach {case side edge expect_kind} [list minus_past -1 [expr {$hi + 1.5e-12}] fail minus_inside -1 [expr {$lo - 1.5e-12}] pass \
                                          plus_past 1 [expr {$lo - 1.5e-12}] fail plus_inside 1 [expr {$hi + 1.5e-12}] pass] {
        set want $expect_kind
        set v [expr {[entry_for $edge $side] * 1e9}]
        set t2 [ld::entries $text $cell $pin $ttype $table [list set_entry $i $j $v]]
        if {$want eq "fail"} { damaged ${name}_$case $t2 $expect } else { undamaged ${name}_$case $t2 }
    }
}
# the points: an interior setup point, a hold point and a pulse-width point that are not the first
proc cpoint {i j} {
    foreach p [dict get $::M constraint] { if {[dict get $p i] == $i && [dict get $p j] == $j} { return $p } }
    error "no constraint point ($i, $j) measured"
}
proc mpoint {kind k} {
    foreach p [dict get $::M min_pulse_width] { if {[dict get $p kind] eq $kind && [dict get $p k] == $k} { return $p } }
    error "no $kind pulse width point $k measured"
}
band_cases setup_rise setup_rising_rise_constraint $DP setup_rising rise_constraint {1 2} [lindex [dict get [cpoint 1 2] setup_rise] 0]
band_cases hold_rise hold_rising_rise_constraint $DP hold_rising rise_constraint {1 2} [lindex [dict get [cpoint 1 2] hold_rise] 0]
set mp [mpoint low 1]
band_cases mpw_low min_pulse_width_low $CK min_pulse_width fall_constraint [list 0 [dict get $mp k]] $mp

run_batch
foreach c $cases {
    lassign $c kind case expect
    lassign [result $cell.dmg_$case] code out
    if {$kind eq "damage"} {
        set hit [regexp -line "^FAIL resim_$expect" $out]
        t::check resim_damage_$case [expr {$code == 1 && $hit}] "exit $code (1 expected), FAIL resim_$expect [expr {$hit ? "seen" : "missing"}]; [t::last $out]"
    } else {
        t::check resim_inside_$case [expr {$code == 0}] "exit $code (0 expected); [t::last $out]"
    }
}
