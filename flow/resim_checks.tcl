# Checks of flow/resim.tcl (sourced by it): every Liberty entry type of the cell against the
# measurements M. One PASS/FAIL line per entry type.
#
# Tolerances, and why each catches the damages (x2, x0.5, rise/fall swapped, setup/hold swapped,
# min taken for max):
#  cell_rise, cell_fall, rise_transition, fall_transition: |lib - meas| <= max(5 %, 2 ps) at the
#    measured CLK transition and load (bilinear). x2 / x0.5 are +100 % / -50 %. A rise/fall swap
#    moves each value by the rise-fall difference: caught by the 5 % when they differ by more than
#    about 10 %; below that the ordering is checked explicitly (sign of lib rise - lib fall must
#    equal the measured sign whenever the measured difference exceeds max(2 ps, 1 %)), for the
#    delays also at a second load, where the Liberty's rise and fall differ most (tables that cross
#    over the loads hide a swap where they are nearly equal).
#  setup/hold rise/fall_constraint: |lib - meas| <= max(10 %, 15 ps) at the measured CLK and D
#    transitions (criterion: CLK->Q no more than 10 % above its value with data far from the edge,
#    Q settles within 10 % of VDD without glitching back). Halving a constraint of more than 30 ps
#    moves it by more than 15 ps and 10 %; setup and hold swapped move each by |setup - hold|
#    (hundreds of ps for a pulsed latch); rise/fall ordering checked as above (floor 5 ps).
#  min_pulse_width high/low: max(10 %, 15 ps) (same capture criterion), measured with CLK on an
#    index point of the table (resim_measure.tcl) and the table read at the measured CLK
#    transition (rising edge for high, falling for low), i.e. at the index; x2 / x0.5 caught.
#  pin capacitance: |lib - max over the measured edges and states| <= 5 %: the value must be the
#    worst case, so a minimum over states is caught when the states differ by more than 5 %;
#    rise_/fall_capacitance against the rising / falling edges. CLK: idle and capturing edges,
#    both stored values; D: edges in the CLK-low phase with Q=0 and with Q=1 stored.
#  internal_power: predicted energy of each measured cycle (CLK pin power of the state at the
#    edge + Q arc power when Q switches + D pin power when D switches + 1/2 C V^2 per Q
#    transition, as STA power does) against the measured supply energy minus leakage:
#    idle cycles and the sum of a Q-rise and a Q-fall cycle within max(10 %, 2 fJ); the rise
#    and fall cycles each within max(10 %, 2 fJ) when the Q-switching energy C V^2 is booked on
#    the rise ("VDD-charge" convention) or half on each edge (both sum to the same total); D pin
#    power within max(20 %, 1 fJ). x2 moves any of them by 100 %; a rise/fall swap moves each
#    cycle by the rise-fall difference. D pin power: D rising with Q = 0 stored and falling with
#    Q = 1 stored, as the Liberty's header states.
#  leakage_power: each `when` state within max(10 %, 1 pW) of the DC operating point of the
#    matching states (mean); cell_leakage_power between the mean and the max over all states
#    (+-10 %), so a best-case (min) leakage is caught when states differ by more than 20 %.

set fails 0
set report {}
proc check {name ok detail} {
    global fails report
    if {!$ok} { incr fails }
    wl::verdict resim_$name $ok $detail
    lappend report [json::write object name [json::write string $name] ok [expr {$ok ? "true" : "false"}] detail [json::write string $detail]]
}
proc within {lib meas rel abs} {
    expr {abs($lib - $meas) <= max($rel * abs($meas), $abs)}
}
proc pct {lib meas} { expr {abs($meas) > 0 ? 100.0 * ($lib / $meas - 1) : 0} }
# ordering: the sign of lib_a - lib_b must equal meas_a - meas_b when that exceeds the floor
proc ordered {la lb ma mb floor} {
    if {abs($ma - $mb) <= $floor} { return 1 }
    expr {($la - $lb) * ($ma - $mb) > 0}
}
proc tabval {tg name at} {
    global L
    set t [lp::group $tg $name]
    if {$t eq ""} { return "" }
    return [lp::interp [lp::table $L $t] $at]
}

set am [dict get $M arc]
set at [dict create input_net_transition [dict get $am clk_slew_rise_ns] total_output_net_capacitance [dict get $am load_pF] \
    input_transition_time [dict get $am clk_slew_rise_ns] related_pin_transition [dict get $am clk_slew_rise_ns]]
set lv {}
# ---- delays and transitions ----
foreach {a b} {cell_rise cell_fall rise_transition fall_transition} {
    foreach n [list $a $b] {
        set v [tabval $arc $n $at]
        if {$v eq ""} { check $n 0 "no $n table in the CLK->Q arc"; continue }
        dict set lv $n $v
    }
    if {![dict exists $lv $a] || ![dict exists $lv $b]} continue
    set ma [dict get $am ${a}_ns]; set mb [dict get $am ${b}_ns]
    set la [dict get $lv $a]; set lb [dict get $lv $b]
    set ord [ordered $la $lb $ma $mb [expr {max(0.002, 0.01 * max($ma, $mb))}]]
    # delays: the ordering also at the second point (resim_measure.tcl 1b)
    set ord2 1; set at2txt ""
    if {$a eq "cell_rise"} {
        set a2 [dict get $M arc2]
        set at2 [dict create input_net_transition [dict get $a2 clk_slew_rise_ns] total_output_net_capacitance [dict get $a2 load_pF]]
        set l2a [tabval $arc cell_rise $at2]; set l2b [tabval $arc cell_fall $at2]
        set m2a [dict get $a2 cell_rise_ns]; set m2b [dict get $a2 cell_fall_ns]
        set ord2 [ordered $l2a $l2b $m2a $m2b [expr {max(0.002, 0.01 * max($m2a, $m2b))}]]
        set at2txt [format "; ordering at load %.4f pF: lib rise/fall %.4f / %.4f ns, measured %.4f / %.4f ns%s" \
            [dict get $a2 load_pF] $l2a $l2b $m2a $m2b [expr {$ord2 ? "" : " (differs)"}]]
    }
    foreach n [list $a $b] ln [list $la $lb] mn [list $ma $mb] {
        set ok [expr {[within $ln $mn 0.05 0.002] && $ord && $ord2}]
        check $n $ok [format "lib %.4f ns vs measured %.4f ns (%+.2f %%; max(5 %%, 2 ps)) at CLK %.4f ns, load %.4f pF%s%s" \
            $ln $mn [pct $ln $mn] [dict get $am clk_slew_rise_ns] [dict get $am load_pF] [expr {$ord ? "" : "; rise/fall ordering differs from the measurement"}] $at2txt]
    }
}

# ---- setup / hold ----
set cm [dict get $M constraint]
foreach kind {setup hold} {
    set tg ""
    foreach g [lp::groups $D timing] { if {[lp::attr $g timing_type] eq "${kind}_rising" && [lp::attr $g related_pin] eq "CLK"} { set tg $g } }
    if {$tg eq ""} { check ${kind}_rising 0 "no ${kind}_rising arc on D"; continue }
    set vals {}
    foreach dir {rise fall} {
        set atc [dict create related_pin_transition [dict get $cm clk_slew_ns] constrained_pin_transition [dict get $cm d_slew_${dir}_ns]]
        dict set vals $dir [tabval $tg ${dir}_constraint $atc]
    }
    set mr [dict get $cm ${kind}_rise value_ns]; set mf [dict get $cm ${kind}_fall value_ns]
    set ord [expr {[dict get $vals rise] ne "" && [dict get $vals fall] ne "" ? [ordered [dict get $vals rise] [dict get $vals fall] $mr $mf 0.005] : 1}]
    foreach dir {rise fall} mv [list $mr $mf] {
        set lvv [dict get $vals $dir]
        if {$lvv eq ""} { check ${kind}_rising_${dir}_constraint 0 "no ${dir}_constraint table"; continue }
        dict set lv ${kind}_$dir $lvv
        set ok [expr {[within $lvv $mv 0.10 0.015] && $ord}]
        check ${kind}_rising_${dir}_constraint $ok [format "lib %.4f ns vs measured %.4f ns (max(10 %%, 15 ps)) at CLK %.4f ns, D %.4f ns%s" \
            $lvv $mv [dict get $cm clk_slew_ns] [dict get $cm d_slew_${dir}_ns] [expr {$ord ? "" : "; rise/fall ordering differs"}]]
    }
}

# ---- minimum pulse width ----
set CK [lp::group $C pin CLK]
set pm [dict get $M min_pulse_width]
set mpw {}
foreach g [lp::groups $CK timing] {
    if {[lp::attr $g timing_type] eq "min_pulse_width"} {
        foreach {k tab e} {high rise_constraint rise low fall_constraint fall} {
            set sl [dict get $pm clk_slew_${e}_ns]
            dict set mpw $k [tabval $g $tab [dict create related_pin_transition $sl input_net_transition $sl constrained_pin_transition $sl]]
        }
    }
}
foreach {k attr} {high min_pulse_width_high low min_pulse_width_low} {
    if {(![dict exists $mpw $k] || [dict get $mpw $k] eq "") && [lp::attr $CK $attr] ne ""} { dict set mpw $k [lp::attr $CK $attr] }
}
foreach k {high low} {
    set mv [dict get $pm $k value_ns]
    if {![dict exists $mpw $k] || [dict get $mpw $k] eq ""} { check min_pulse_width_$k 0 "no min_pulse_width ($k) on CLK"; continue }
    set lvv [dict get $mpw $k]
    dict set lv mpw_$k $lvv
    check min_pulse_width_$k [within $lvv $mv 0.10 0.015] [format "lib %.4f ns vs measured %.4f ns (max(10 %%, 15 ps)) at CLK %.4f ns" \
        $lvv $mv [dict get $pm clk_slew_[expr {$k eq "high" ? "rise" : "fall"}]_ns]]
}

# ---- pin capacitance ----
set capm [dict create \
    CLK [dict create rise [tcl::mathfunc::max {*}[lmap k {idle0 idle1 capr capf} {dict get $am ckq_rise_${k}_pF}]] \
                     fall [tcl::mathfunc::max {*}[lmap k {idle0 idle1 aftr aftf} {dict get $am ckq_fall_${k}_pF}]]] \
    D   [dict create rise [expr {max([dict get $am dq_rise_pF], [dict get $am dq1_rise_pF])}] \
                     fall [expr {max([dict get $am dq_fall_pF], [dict get $am dq1_fall_pF])}]]]
foreach p {CLK D} {
    set pg [lp::group $C pin $p]
    set mr [dict get $capm $p rise]; set mf [dict get $capm $p fall]
    set mx [expr {max($mr, $mf)}]
    set c [lp::attr $pg capacitance]
    if {$c eq ""} { check capacitance_$p 0 "no capacitance on pin $p"; continue }
    set det [format "capacitance %.5f pF vs measured max %.5f pF (%+.1f %%, 5 %%)" $c $mx [pct $c $mx]]
    set ok [within $c $mx 0.05 0]
    foreach {a mv} [list rise_capacitance $mr fall_capacitance $mf] {
        set v [lp::attr $pg $a]
        if {$v eq ""} continue
        append det [format "; %s %.5f vs %.5f (%+.1f %%)" $a $v $mv [pct $v $mv]]
        if {![within $v $mv 0.05 0]} { set ok 0 }
    }
    dict set lv cap_$p $c
    check capacitance_$p $ok $det
}

# ---- internal power ----
# the state before an edge as pin values; evaluate a `when` expression on it
proc when_true {expr state} {
    if {$expr eq ""} { return 1 }
    set e [string map {! "!" & "&&" * "&&" | "||" + "||"} $expr]
    dict for {k v} $state { set e [regsub -all "\\m$k\\M" $e $v] }
    if {[catch {expr $e} r]} { wl::die "cannot evaluate when \"$expr\" ($e)" }
    return $r
}
# energy (pJ) of a pin's internal_power for one transition dir in a state; groups of the pin
# with related_pin rel (or none); tables evaluated at slew / load
proc pin_power {pin rel dir state slew load} {
    global C
    set pg [lp::group $C pin $pin]
    set at [dict create input_transition_time $slew input_net_transition $slew related_pin_transition $slew \
        total_output_net_capacitance $load constrained_pin_transition $slew]
    # groups whose `when` holds in the state; the groups without `when` only if none does
    set hit {}; set plain {}
    foreach g [lp::groups $pg internal_power] {
        if {[lp::attr $g related_pin] ne $rel} continue
        set w [lp::attr $g when]
        if {$w eq ""} { lappend plain $g } elseif {[when_true $w $state]} { lappend hit $g }
    }
    set sum 0.0; set n 0
    foreach g [expr {[llength $hit] ? $hit : $plain}] {
        set v [tabval $g ${dir}_power $at]
        if {$v eq ""} continue
        set sum [expr {$sum + $v}]; incr n
    }
    return [list $n $sum]
}
set ss [dict get $am clk_slew_rise_ns]; set sf [dict get $am clk_slew_fall_ns]; set ld [dict get $am load_pF]
set cv2 [expr {$ld * $vdd * $vdd}]      ;# pJ
# leakage energy per cycle (pJ) from the DC operating points: states D=Q=0, D=Q=1, all
proc leak_cycle {sel} {
    global M period
    set v {}
    dict for {st w} [dict get $M leakage_W] {
        set d [dict get $st D]; set q [dict get $st Q]
        if {$sel eq "all" || ($d == $sel && $q == $sel)} { lappend v $w }
    }
    expr {[tcl::mathop::+ {*}$v] / [llength $v] * $period * 1e12}
}
set ok 1; set det {}; set have 0
# idle cycles: CLK fall (state as left) + CLK rise (state D=Q)
foreach {st n} {0 e_idle0 1 e_idle1} {
    set state [dict create CLK 1 D $st Q $st IQ $st]
    lassign [pin_power CLK "" fall $state $sf $ld] nf ef
    set state [dict create CLK 0 D $st Q $st IQ $st]
    lassign [pin_power CLK "" rise $state $ss $ld] nr er
    incr have [expr {$nf + $nr}]
    set pred [expr {$ef + $er}]; set meas [expr {[dict get $am ${n}_pJ] - [leak_cycle $st]}]
    if {![within $pred $meas 0.10 0.002]} { set ok 0 }
    lappend det [format "idle D=Q=%d: lib %.2f fJ vs %.2f fJ" $st [expr {$pred * 1e3}] [expr {$meas * 1e3}]]
}
# capture cycles: CLK fall (old state), D edge, CLK rise with D != Q, Q arc
proc capture_pred {new} {
    global ss sf ld am
    set old [expr {1 - $new}]
    set qd [expr {$new ? "rise" : "fall"}]
    lassign [pin_power CLK "" fall [dict create CLK 1 D $old Q $old IQ $old] $sf $ld] n1 e1
    lassign [pin_power D "" $qd [dict create CLK 0 D $old Q $old IQ $old] [dict get $am d_slew_${qd}_ns] $ld] n2 e2
    lassign [pin_power CLK "" rise [dict create CLK 0 D $new Q $old IQ $old] $ss $ld] n3 e3
    lassign [pin_power Q CLK $qd [dict create CLK 0 D $new Q $old IQ $old] $ss $ld] n4 e4
    return [list [expr {$n4}] [expr {$e1 + $e2 + $e3 + $e4}]]
}
lassign [capture_pred 1] nq1 pr
lassign [capture_pred 0] nq0 pf
set mr [expr {[dict get $am e_qr_pJ] - [leak_cycle all]}]; set mf [expr {[dict get $am e_qf_pJ] - [leak_cycle all]}]
if {$nq1 == 0 || $nq0 == 0} { set ok 0; lappend det "no Q internal_power (related CLK) rise and fall" }
set psum [expr {$pr + $pf + $cv2}]; set msum [expr {$mr + $mf}]
if {![within $psum $msum 0.10 0.002]} { set ok 0 }
lappend det [format "Q rise+fall cycles: lib %.2f fJ vs %.2f fJ" [expr {$psum * 1e3}] [expr {$msum * 1e3}]]
set conv {}
foreach {cname kr} {vdd-charge 1.0 half-each 0.5} {
    set a [expr {$pr + $kr * $cv2}]; set b [expr {$pf + (1 - $kr) * $cv2}]
    if {[within $a $mr 0.10 0.002] && [within $b $mf 0.10 0.002]} { lappend conv $cname }
}
if {![llength $conv]} { set ok 0 }
lappend det [format "Q rise cycle %.2f fJ, fall cycle %.2f fJ measured; lib (C V^2 on rise) %.2f / %.2f, (half each) %.2f / %.2f fJ: %s" \
    [expr {$mr * 1e3}] [expr {$mf * 1e3}] [expr {($pr + $cv2) * 1e3}] [expr {$pf * 1e3}] [expr {($pr + $cv2 / 2) * 1e3}] [expr {($pf + $cv2 / 2) * 1e3}] \
    [expr {[llength $conv] ? "matches [join $conv {, }]" : "matches neither split"}]]
if {$have == 0} { set ok 0; lappend det "no CLK internal_power" }
# D pin power, when the Liberty has it: D edges in the CLK-low phase, no capture, in the states
# the Liberty's header states (D rising with Q = 0, D falling with Q = 1: the edges that change
# the next state); the other state of each edge is printed beside it
foreach dir {rise fall} q {0 1} mk {e_drise e_d1fall} other {e_d1rise e_dfall} {
    lassign [pin_power D "" $dir [dict create CLK 0 D [expr {$dir eq "rise" ? 0 : 1}] Q $q IQ $q] [dict get $am d_slew_${dir}_ns] $ld] nd ed
    if {$nd == 0} continue
    set mv [dict get $am ${mk}_pJ]
    if {![within $ed $mv 0.20 0.001]} { set ok 0 }
    lappend det [format "D %s (Q=%d): lib %.2f fJ vs %.2f fJ (Q=%d: %.2f fJ)" $dir $q [expr {$ed * 1e3}] [expr {$mv * 1e3}] \
        [expr {1 - $q}] [expr {[dict get $am ${other}_pJ] * 1e3}]]
}
check internal_power $ok [join $det "; "]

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
        if {[when_true $w [dict create {*}$st IQ [dict get $st Q]]]} { lappend ms $v }
    }
    if {![llength $ms]} { set ok 0; lappend det "when \"$w\" matches no measured state"; continue }
    set mv [expr {[tcl::mathop::+ {*}$ms] / [llength $ms]}]
    set v [expr {[lp::attr $g value] * $sc}]
    if {![within $v $mv 0.10 1e-12]} { set ok 0 }
    lappend det [format "when %s: %.4g W vs %.4g W" $w $v $mv]
}
check leakage_power $ok [join $det "; "]

# entry types of the cell this bench does not re-simulate (structure, limits, names): listed
proc entry_types {node} {
    set out [dict keys [dict get $node attrs]]
    foreach c [dict get $node complex] { lappend out [lindex $c 0] }
    foreach g [dict get $node groups] { lappend out [dict get $g type] {*}[entry_types $g] }
    return [lsort -unique $out]
}
set checked {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint
    capacitance rise_capacitance fall_capacitance internal_power rise_power fall_power
    leakage_power cell_leakage_power value when min_pulse_width_high min_pulse_width_low
    timing related_pin timing_type pin direction values index_1 index_2}
set other [lmap e [entry_types $C] {expr {$e in $checked ? [continue] : $e}}]
puts "INFO resim: entry types not re-simulated (structure, limits, names): [join $other {, }]"

set secs [expr {([clock milliseconds] - $t_start) / 1000.0}]
dict set M liberty $lv
proc j {v} {
    if {[string is double -strict $v]} { return $v }
    if {[string is list $v] && [llength $v] % 2 == 0 && [llength $v] > 0} {
        return [json::write object {*}[dict map {k x} $v {j $x}]]
    }
    return [json::write string $v]
}
set out [expr {$A(measured) eq "" ? [file join $rd measured.json] : $A(measured)}]
wl::writefile $out [json::write object cell [json::write string $cellname] corner [json::write string $corner] \
    lib [json::write string [file normalize $A(lib)]] netlist [json::write string $netlist] drive [json::write string $A(drive)] \
    measured [j $M] checks [json::write array {*}$report] ngspice_runs $nsim seconds $secs]\n
wl::verdict resim [expr {$fails == 0}] "$cellname $corner ([expr {$A(drive) eq "ramp" ? "RAMP DIAGNOSTIC, not the bench" : "buffer-driven"}]): $fails failing entry types; $nsim ngspice runs, [format %.0f $secs] s; $out"
exit [expr {$fails ? 1 : 0}]
