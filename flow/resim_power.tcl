# Internal power and leakage checks of flow/resim.tcl (sourced by resim_checks.tcl; tolerances
# explained there). A state is a dict pin -> 0/1 over CLK, every D and Q, and IQ (IQ<k> per bit).

proc state_of {ck d q} {
    global bits ckpin nb
    set s [dict create $ckpin $ck IQ $q]
    for {set b 0} {$b < $nb} {incr b} {
        lassign [lindex $bits $b] dp qp
        dict set s $dp $d; dict set s $qp $q; dict set s IQ$b $q
    }
    return $s
}
proc when_true {expr state} {
    if {$expr eq ""} { return 1 }
    set e [string map {! "!" & "&&" * "&&" | "||" + "||"} $expr]
    dict for {k v} $state { set e [regsub -all "\\m$k\\M" $e $v] }
    if {[catch {expr $e} r]} { wl::die "cannot evaluate when \"$expr\" ($e)" }
    return $r
}
# energy (pJ) of a pin's internal_power for one transition dir in a state, from its groups with
# related_pin rel ("" = none); the groups whose `when` holds, else those without `when`
# returns {groups-used energy}
proc pin_power {pin rel dir state slew load} {
    set at [dict create input_transition_time $slew input_net_transition $slew related_pin_transition $slew \
        total_output_net_capacitance $load constrained_pin_transition $slew]
    set hit {}; set plain {}
    foreach g [lp::groups [pin_group $pin] internal_power] {
        if {[lp::attr $g related_pin] ne $rel} continue
        set w [lp::attr $g when]
        if {$w eq ""} { lappend plain $g } elseif {[when_true $w $state]} { lappend hit $g }
    }
    set sum 0.0; set n 0
    foreach g [expr {[llength $hit] ? $hit : $plain}] {
        set t [lp::group $g ${dir}_power]
        if {$t eq ""} continue
        global L
        set sum [expr {$sum + [lp::interp [lp::table $L $t] $at]}]; incr n
    }
    return [list $n $sum]
}
# leakage energy over a period (pJ) from the DC operating points: states D=Q=sel, or all
proc leak_cycle {sel period_ns} {
    global M
    set v {}
    dict for {st w} [dict get $M leakage_W] {
        if {$sel eq "all" || ([dict get $st D] == $sel && [dict get $st Q] == $sel)} { lappend v $w }
    }
    expr {[tcl::mathop::+ {*}$v] / [llength $v] * $period_ns * 1e-9 * 1e12}
}
# sum over the bits of a pin role's power: role d (the D pins, related none) or q (Q, related CLK)
proc bits_power {role dir state slew load} {
    global bits ckpin nb
    set n 0; set e 0.0
    for {set b 0} {$b < $nb} {incr b} {
        set pin [lindex $bits $b [expr {$role eq "d" ? 0 : 1}]]
        lassign [pin_power $pin [expr {$role eq "d" ? "" : $ckpin}] $dir $state $slew $load] nn ee
        incr n $nn; set e [expr {$e + $ee}]
    }
    return [list $n $e]
}

set pitems {}
foreach p [dict get $M arc] {
    set ss [dict get $p clk_slew_rise_ns]; set sf [dict get $p clk_slew_fall_ns]; set ld [dict get $p load_pF]
    set per [dict get $p period_ns]
    set cv2 [expr {$nb * $ld * $vdd * $vdd}]
    set where [format "(%d,%d)" [dict get $p i] [dict get $p j]]
    set ok 1; set det {}
    foreach {st n} {0 e_idle0 1 e_idle1} {
        lassign [pin_power $ckpin "" fall [state_of 1 $st $st] $sf $ld] nf ef
        lassign [pin_power $ckpin "" rise [state_of 0 $st $st] $ss $ld] nr er
        if {$nf + $nr == 0} { set ok 0; lappend det "no $ckpin internal_power" }
        set pred [expr {$ef + $er}]; set meas [expr {[dict get $p ${n}_pJ] - [leak_cycle $st $per]}]
        if {![within $pred $meas 0.10 0.002]} { set ok 0 }
        lappend det [format "idle %d: lib %.2f vs %.2f fJ" $st [expr {$pred * 1e3}] [expr {$meas * 1e3}]]
    }
    # capture cycles: CLK fall (old state), D edges, CLK rise with D != Q, the Q arcs
    foreach new {1 0} {
        set old [expr {1 - $new}]
        set qd [expr {$new ? "rise" : "fall"}]
        lassign [pin_power $ckpin "" fall [state_of 1 $old $old] $sf $ld] - e1
        lassign [bits_power d $qd [state_of 0 $old $old] [dict get $p d_slew_${qd}_ns] $ld] - e2
        lassign [pin_power $ckpin "" rise [state_of 0 $new $old] $ss $ld] - e3
        lassign [bits_power q $qd [state_of 0 $new $old] $ss $ld] nq e4
        if {$nq == 0} { set ok 0; lappend det "no Q internal_power ($qd)" }
        set pc($new) [expr {$e1 + $e2 + $e3 + $e4}]
    }
    set mr [expr {[dict get $p e_qr_pJ] - [leak_cycle all $per]}]; set mf [expr {[dict get $p e_qf_pJ] - [leak_cycle all $per]}]
    set psum [expr {$pc(1) + $pc(0) + $cv2}]; set msum [expr {$mr + $mf}]
    if {![within $psum $msum 0.10 0.002]} { set ok 0 }
    lappend det [format "Q rise+fall: lib %.2f vs %.2f fJ" [expr {$psum * 1e3}] [expr {$msum * 1e3}]]
    set conv {}
    foreach {cname kr} {vdd-charge 1.0 half-each 0.5} {
        if {[within [expr {$pc(1) + $kr * $cv2}] $mr 0.10 0.002] && [within [expr {$pc(0) + (1 - $kr) * $cv2}] $mf 0.10 0.002]} { lappend conv $cname }
    }
    if {![llength $conv]} { set ok 0 }
    lappend det [format "rise/fall cycles %.2f / %.2f fJ: %s" [expr {$mr * 1e3}] [expr {$mf * 1e3}] [expr {[llength $conv] ? "matches [join $conv {, }]" : "matches neither split"}]]
    lappend pitems [list $ok "$where [join $det {, }]"]
}
# D pin power at every D point: all bits' D edges together
foreach p [dict get $M d] {
    set ok 1; set det {}
    foreach dir {rise fall} q {0 1} mk {e_drise_pJ e_d1fall_pJ} {
        lassign [bits_power d $dir [state_of 0 [expr {$dir eq "rise" ? 0 : 1}] $q] [dict get $p d_slew_${dir}_ns] 0] nd ed
        if {$nd == 0} { set ok 0; lappend det "no D internal_power ($dir)"; continue }
        set mv [dict get $p $mk]
        if {![within $ed $mv 0.20 0.001]} { set ok 0 }
        lappend det [format "D %s (Q=%d) at %.4f ns: lib %.2f vs %.2f fJ" $dir $q [dict get $p d_slew_${dir}_ns] [expr {$ed * 1e3}] [expr {$mv * 1e3}]]
    }
    lappend pitems [list $ok "D ([dict get $p k]) [join $det {, }]"]
}
verdict_lines internal_power $pitems

# ---- leakage ----
set lm [dict get $M leakage_W]
set vals [dict values $lm]
set mean [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
set mxl [tcl::mathfunc::max {*}$vals]
set sc $lscale($lu)
set ok 1; set det {}
set cl [lp::attr $C cell_leakage_power]
if {$cl eq ""} {
    set ok 0; lappend det "no cell_leakage_power"
} else {
    set clw [expr {$cl * $sc}]
    if {$clw < 0.9 * $mean || $clw > 1.1 * $mxl} { set ok 0 }
    lappend det [format "cell_leakage_power %.4g W vs states mean %.4g max %.4g W" $clw $mean $mxl]
}
foreach g [lp::groups $C leakage_power] {
    set w [lp::attr $g when]
    set ms {}
    dict for {st v} $lm {
        if {[when_true $w [state_of [dict get $st CLK] [dict get $st D] [dict get $st Q]]]} { lappend ms $v }
    }
    if {![llength $ms]} { set ok 0; lappend det "when \"$w\" matches no measured state"; continue }
    set mv [expr {[tcl::mathop::+ {*}$ms] / [llength $ms]}]
    set v [expr {[lp::attr $g value] * $sc}]
    if {![within $v $mv 0.10 1e-12]} { set ok 0 }
    lappend det [format "when %s: %.4g W vs %.4g W" $w $v $mv]
}
check leakage_power $ok [join $det "; "]
