# Checks of flow/resim.tcl (sourced by it): every Liberty entry type of the register against the
# measurements M, at every re-simulated index point. One PASS/FAIL line per entry type (and bit);
# its detail names each point's figures, the failing ones first.
#
# Tolerances, and why each catches the damages (x2, x0.5, rise/fall swapped, setup/hold swapped,
# min taken for max), at each point:
#  cell_rise, cell_fall, rise_transition, fall_transition: |lib - meas| <= max(5 %, 2 ps), the
#    table read at the measured CLK transition (within 2 % of the index) and the load. x2 / x0.5
#    are +100 % / -50 %. A rise/fall swap moves each value by the rise-fall difference: caught by
#    the 5 % where they differ by more than about 10 %; below that the order is checked: the sign
#    of lib rise - lib fall must equal the measured sign wherever the measured difference exceeds
#    max(2 ps, 1 %) (tables that cross over the loads are seen at the points where they differ).
#  setup/hold rise/fall_constraint and min_pulse_width high/low: the band test of
#    flow/resim_trials.tcl: the measured constraint within max(10 %, 10 ps) of the entry, at the
#    entry's index point (criterion: CLK->Q at most 1.1 x its reference, Q settled without
#    glitching back). Halving an entry of more than 20 ps moves it out of its band; setup and
#    hold swapped move each by |setup - hold| (hundreds of ps here); rise/fall order checked as
#    above where the two measured values (known to half a band) differ by more than both
#    resolutions and 5 ps.
#  pin capacitance: |lib - max over the measured edges, states and transitions| <= 5 %: the value
#    must be the worst case; rise_/fall_capacitance against the rising / falling edges. CLK: idle
#    and capturing edges, both stored values, at every CLK->Q point; D: edges with CLK low, Q = 0
#    and 1, at every D point.
#  internal_power: at every CLK->Q point, the predicted energy of each measured cycle (CLK pin
#    power of the state at the edge + Q arc power when Q switches + D pin power when D switches +
#    1/2 C V^2 per Q transition, as STA power does) against the measured supply energy less
#    leakage: idle cycles, and the sum of a Q-rise and a Q-fall cycle, within max(10 %, 2 fJ);
#    each of the two within max(10 %, 2 fJ) when C V^2 is booked on the rise or half on each
#    edge. D pin power at every D point within max(20 %, 1 fJ): D rising with Q = 0 stored,
#    falling with Q = 1 (as the Liberty's header states). x2 moves any of them by 100 %.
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
proc within {lib meas rel abs} { expr {abs($lib - $meas) <= max($rel * abs($meas), $abs)} }
proc pct {lib meas} { expr {abs($meas) > 0 ? 100.0 * ($lib / $meas - 1) : 0} }
proc ordered {la lb ma mb floor} {
    if {abs($ma - $mb) <= $floor} { return 1 }
    expr {($la - $lb) * ($ma - $mb) > 0}
}
proc tabval {tg name at} {
    set t [table_of $tg $name]
    if {$t eq ""} { return "" }
    return [lp::interp $t $at]
}
# one line per entry type: failing points first, then the rest (at most 8 in all)
proc verdict_lines {name items} {
    set bad [lmap i $items {expr {[lindex $i 0] ? [continue] : [lindex $i 1]}}]
    set good [lmap i $items {expr {[lindex $i 0] ? [lindex $i 1] : [continue]}}]
    set shown [lrange [concat $bad $good] 0 7]
    set more [expr {[llength $items] - [llength $shown]}]
    check $name [expr {[llength $bad] == 0 && [llength $items] > 0}] \
        "[llength $bad] of [llength $items] points off; [join $shown {; }][expr {$more > 0 ? "; ... $more more" : ""}]"
}
set lv {}

# ---- delays and transitions at every CLK->Q point ----
for {set b 0} {$b < $nb} {incr b} {
    set arc [lindex $arcs $b]
    foreach n {cell_rise cell_fall rise_transition fall_transition} { set items($n) {} }
    foreach p [dict get $M arc] {
        set at [dict create input_net_transition [dict get $p clk_slew_rise_ns] total_output_net_capacitance [dict get $p load_pF]]
        set where [format "(%d,%d) CLK %.4f ns %.4f pF" [dict get $p i] [dict get $p j] [dict get $p clk_slew_rise_ns] [dict get $p load_pF]]
        foreach {a c} {cell_rise cell_fall rise_transition fall_transition} {
            set la [tabval $arc $a $at]; set lc [tabval $arc $c $at]
            set ma [dict get $p bit$b ${a}_ns]; set mc [dict get $p bit$b ${c}_ns]
            set ord [expr {$la eq "" || $lc eq "" ? 1 : [ordered $la $lc $ma $mc [expr {max(0.002, 0.01 * max($ma, $mc))}]]}]
            foreach n [list $a $c] l [list $la $lc] mv [list $ma $mc] {
                if {$l eq ""} { lappend items($n) [list 0 "no $n table"]; continue }
                dict set lv bit$b $n [dict get $p i],[dict get $p j] $l
                set ok [expr {[within $l $mv 0.05 0.002] && $ord}]
                lappend items($n) [list $ok [format "%s: lib %.4f vs %.4f ns (%+.1f %%)%s" $where $l $mv [pct $l $mv] [expr {$ord ? "" : ", rise/fall order differs"}]]]
            }
        }
    }
    foreach n {cell_rise cell_fall rise_transition fall_transition} { verdict_lines [bitname $b $n] $items($n) }
}

# ---- setup / hold and min pulse width: the band tests ----
proc band_item {r where} {
    set ok [expr {[dict get $r conclusive] && [dict get $r pass_at_plus] && [dict get $r fail_at_minus]}]
    set v [dict get $r value]
    set txt [format "%s: lib %.4f ns +- %.1f ps: %s at +, %s at -" $where [expr {[dict get $r lib] * 1e9}] [expr {[dict get $r tol] * 1e12}] \
        [expr {[dict get $r pass_at_plus] ? "passes" : "FAILS"}] [expr {[dict get $r fail_at_minus] ? "fails" : "PASSES"}]]
    if {![dict get $r conclusive]} { append txt " (INCONCLUSIVE: the bench did not realise the offset within 1 ps in 6 trials)" }
    if {$v ne ""} { append txt [format " (measured %.4f ns, -%.1f ps)" [expr {$v * 1e9}] [expr {[dict get $r resolution] * 1e12}]] }
    return [list $ok $txt]
}
for {set b 0} {$b < $nb} {incr b} {
    foreach kind {setup hold} {
        foreach dir {rise fall} { set items($dir) {} }
        foreach p [dict get $M constraint] {
            set where [format "(%d,%d) CLK %.4f D %.4f ns" [dict get $p i] [dict get $p j] [dict get $p clk_slew_ns] [dict get $p d_slew_rise_ns]]
            set rr [lindex [dict get $p ${kind}_rise] $b]; set rf [lindex [dict get $p ${kind}_fall] $b]
            # rise/fall order where both are measured and differ by more than both resolutions
            set ord 1
            if {[dict get $rr value] ne "" && [dict get $rf value] ne ""} {
                set fl [expr {max(5e-12, [dict get $rr resolution], [dict get $rf resolution])}]
                set ord [ordered [dict get $rr lib] [dict get $rf lib] [dict get $rr value] [dict get $rf value] $fl]
            }
            foreach dir {rise fall} r [list $rr $rf] {
                lassign [band_item $r $where] ok txt
                dict set lv bit$b ${kind}_$dir [dict get $p i],[dict get $p j] [expr {[dict get $r lib] * 1e9}]
                lappend items($dir) [list [expr {$ok && $ord}] "$txt[expr {$ord ? "" : ", rise/fall order differs"}]"]
            }
        }
        foreach dir {rise fall} { verdict_lines [bitname $b ${kind}_rising_${dir}_constraint] $items($dir) }
    }
}
if {$mpwg eq ""} {
    check min_pulse_width 0 "no min_pulse_width tables on $ckpin"
} else {
    foreach kind {high low} {
        set it {}
        foreach r [dict get $M min_pulse_width] {
            if {[dict get $r kind] ne $kind} continue
            lappend it [band_item $r [format "(%d) CLK %.4f ns" [dict get $r k] [dict get $r clk_slew_ns]]]
            dict set lv mpw_$kind [dict get $r k] [expr {[dict get $r lib] * 1e9}]
        }
        verdict_lines min_pulse_width_$kind $it
    }
}

# ---- pin capacitance: the worst case over every measured edge ----
proc capcheck {pin mr mf} {
    global lv
    set pg [pin_group $pin]
    set mx [expr {max($mr, $mf)}]
    set c [lp::attr $pg capacitance]
    if {$c eq ""} { check capacitance_$pin 0 "no capacitance on pin $pin"; return }
    set det [format "capacitance %.5f pF vs measured max %.5f pF (%+.1f %%, 5 %%)" $c $mx [pct $c $mx]]
    set ok [within $c $mx 0.05 0]
    foreach {a mv} [list rise_capacitance $mr fall_capacitance $mf] {
        set v [lp::attr $pg $a]
        if {$v eq ""} continue
        append det [format "; %s %.5f vs %.5f (%+.1f %%)" $a $v $mv [pct $v $mv]]
        if {![within $v $mv 0.05 0]} { set ok 0 }
    }
    dict set lv cap_$pin $c
    check capacitance_$pin $ok $det
}
set ckr {}; set ckf {}
foreach p [dict get $M arc] {
    foreach k {idle0 idle1 capr capf} { lappend ckr [dict get $p ckq_rise_${k}_pF] }
    foreach k {idle0 idle1 aftr aftf} { lappend ckf [dict get $p ckq_fall_${k}_pF] }
}
capcheck $ckpin [tcl::mathfunc::max {*}$ckr] [tcl::mathfunc::max {*}$ckf]
for {set b 0} {$b < $nb} {incr b} {
    set dr {}; set df {}
    foreach p [dict get $M d] {
        lappend dr [dict get $p bit$b dq_drise_pF] [dict get $p bit$b dq_d1rise_pF]
        lappend df [dict get $p bit$b dq_dfall_pF] [dict get $p bit$b dq_d1fall_pF]
    }
    capcheck [lindex $bits $b 0] [tcl::mathfunc::max {*}$dr] [tcl::mathfunc::max {*}$df]
}

source [file join [file dirname [info script]] resim_power.tcl]

set secs [expr {([clock milliseconds] - $t_start) / 1000.0}]
dict set M liberty $lv
# JSON of the measurements: a dict is an object, a list of dicts an array (by key: the
# per-point lists and the per-bit lists of band results), numbers as numbers
proc jv {v} {
    if {[string is double -strict $v]} { return $v }
    if {$v eq ""} { return null }
    return [json::write string $v]
}
proc jdict {d} {
    set out {}
    dict for {k v} $d {
        if {$k in {arc d constraint min_pulse_width}} {
            lappend out $k [json::write array {*}[lmap x $v {jdict $x}]]
        } elseif {$k in {setup_rise setup_fall hold_rise hold_fall ref_clkq}} {
            lappend out $k [json::write array {*}[lmap x $v {expr {[llength $x] > 1 ? [jdict $x] : [jv $x]}}]]
        } elseif {[llength $v] > 1 && [llength $v] % 2 == 0 && ![string is double -strict [lindex $v 0]]} {
            lappend out $k [jdict $v]
        } else {
            lappend out $k [jv $v]
        }
    }
    return [json::write object {*}$out]
}
set out [expr {$A(measured) eq "" ? [file join $rd measured.json] : $A(measured)}]
wl::writefile $out [json::write object cell [json::write string $cellname] corner [json::write string $corner] \
    lib [json::write string [file normalize $A(lib)]] netlist [json::write string $netlist] \
    measured [jdict $M] checks [json::write array {*}$report] ngspice_runs $nsim seconds $secs]\n
wl::verdict resim [expr {$fails == 0}] "$cellname $corner: $fails failing entry types; $nsim ngspice runs, [format %.0f $secs] s; $out"
exit [expr {$fails ? 1 : 0}]
