# Measurements of flow/resim.tcl (sourced by it): the CLK->Q arc with energies and pin charges,
# setup/hold by bisection, minimum pulse widths, leakage per state. Results in the dict M.

# ---- points: where the Liberty is re-simulated ----
set Q [lp::group $C pin Q]
set arc ""
foreach tg [lp::groups $Q timing] {
    if {[lp::attr $tg related_pin] eq "CLK" && [lp::attr $tg timing_type] eq "rising_edge"} { set arc $tg }
}
if {$arc eq "" || [lp::group $arc cell_rise] eq ""} { wl::die "no CLK->Q rising_edge arc with cell_rise in $A(lib)" }
set crt [lp::table $L [lp::group $arc cell_rise]]
# a point inside the table: middle of the cell between the 2nd and 3rd index of each axis
set s_arc [expr {([lindex [dict get $crt idx1] 1] + [lindex [dict get $crt idx1] 2]) / 2.0 * 1e-9}]
set c_arc [expr {([lindex [dict get $crt idx2] 1] + [lindex [dict get $crt idx2] 2]) / 2.0 * 1e-12}]
# Constraints and minimum pulse widths: ON an index point of their tables (--con_index, default
# the first: 0.0186 ns), both axes, so the Liberty value is read there and not interpolated across
# an interval. The constraint index is wide (0.0186, 0.51636, ...) and these tables are far from
# linear over its first interval (min pulse width 0.18 -> 0.87 ns), and max_transition (0.5 ns)
# keeps every STA lookup inside that interval: its first point is the one STA reads at the fast
# slews of a block (sr8 hold), and fast edges depend least on the input waveform's shape.
set D [lp::group $C pin D]
set setup_tg ""
foreach tg [lp::groups $D timing] { if {[lp::attr $tg timing_type] eq "setup_rising"} { set setup_tg $tg } }
if {$setup_tg eq ""} { wl::die "no setup_rising arc on D in $A(lib)" }
set sct [lp::table $L [lp::group $setup_tg rise_constraint]]
set ci $A(con_index)
if {![string is integer -strict $ci] || $ci < 0 || $ci >= min([llength [dict get $sct idx1]], [llength [dict get $sct idx2]])} {
    wl::die "--con_index $ci: the setup table has [llength [dict get $sct idx1]] x [llength [dict get $sct idx2]] points"
}
set s_con [expr {[lindex [dict get $sct idx1] $ci] * 1e-9}]
set s_con_d [expr {[lindex [dict get $sct idx2] $ci] * 1e-9}]
foreach v [dict get $sct vars] {
    if {$v eq "related_pin_transition"} continue
    if {$v ne "constrained_pin_transition"} { wl::die "constraint template variable $v not known" }
}
# min pulse width: the same index point of the CLK pin's min_pulse_width table (related pin
# transition); scalar min_pulse_width_high/low attributes: at the constraint CLK point
set s_mpw $s_con
foreach tg [lp::groups [lp::group $C pin CLK] timing] {
    if {[lp::attr $tg timing_type] ne "min_pulse_width" || [lp::group $tg rise_constraint] eq ""} continue
    set mt [lp::table $L [lp::group $tg rise_constraint]]
    if {[llength [dict get $mt vars]] && [lindex [dict get $mt vars] 0] ne "related_pin_transition"} {
        wl::die "min_pulse_width template variable [lindex [dict get $mt vars] 0] not known"
    }
    if {[llength [dict get $mt idx1]] > $ci} { set s_mpw [expr {[lindex [dict get $mt idx1] $ci] * 1e-9}] }
}
# the Q load of setup/hold and min pulse width: the one the Liberty's header states (their pass
# criterion compares CLK->Q with its reference, so they depend on the load)
if {![regexp {Setup/hold and min pulse width at a Q load of ([0-9.eE+-]+) pF} [wl::readfile $A(lib)] -> c_con]} {
    wl::die "$A(lib) does not state the Q load of its setup/hold and min pulse width"
}
set c_con [expr {$c_con * 1e-12}]
# the CLK low time every measured edge follows, as the Liberty's header states ("N ns or more"):
# setup and hold trials use exactly that (the worst case of the statement) after a CLK high long
# enough for the window to close; at slow the hold time depends on it (the clock chain's virtual
# ground is still settling)
if {![regexp {Every measured edge follows ([0-9.]+) ns or more of CLK low} [wl::readfile $A(lib)] -> low_min]} {
    wl::die "$A(lib) does not state the CLK low time before its measured edges"
}
set low_min [expr {$low_min * 1e-9}]
set M [dict create point [dict create clk_slew_target_ns [expr {$s_arc * 1e9}] load_pF [expr {$c_arc * 1e12}] constraint_load_pF [expr {$c_con * 1e12}] \
    constraint_clk_slew_target_ns [expr {$s_con * 1e9}] constraint_d_slew_target_ns [expr {$s_con_d * 1e9}] \
    mpw_clk_slew_target_ns [expr {$s_mpw * 1e9}]]]

proc ev {k} { global period; expr {1e-9 + $k * $period} }   ;# rising CLK edge k at the buffer input
set hp [expr {$period / 2}]

# ---- 1. CLK->Q arc, transitions, pin charges, energies ----
lassign [calibrate ck rise $s_arc] ck_arc ck_arc_s
set dcap_arc [drv 10e-15]
set ckev [clock_events [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {ev $k}] $hp]
set t_dp [expr {[ev 8] + $hp + 0.5e-9}]   ;# a D pulse in a CLK-low phase (no capture): rise, fall 0.9 ns later
set t_qt [expr {[ev 9] + $hp + 0.5e-9}]   ;# the same place one cycle later, nothing switching: quiet window
# the D pin's charge depends on the stored state (about 4.0 fF with Q=0, 4.9 fF with Q=1 at typ):
# D rises in the low phase of cycle 10, edge 11 stores Q=1, and a D pulse (fall, rise 0.9 ns
# later) at the same place of cycle 11
set t_dp1 [expr {[ev 11] + $hp + 0.5e-9}]
set dev [list [expr {[ev 3] + $hp}] 1 [expr {[ev 6] + $hp}] 0 $t_dp 1 [expr {$t_dp + 0.9e-9}] 0 \
    [expr {[ev 10] + $hp + 0.5e-9}] 1 $t_dp1 0 [expr {$t_dp1 + 0.9e-9}] 1]
set m {}
lappend m [delay_meas cell_rise ck rise q rise [expr {[ev 4] - 0.1e-9}]]
lappend m [delay_meas cell_fall ck rise q fall [expr {[ev 7] - 0.1e-9}]]
lappend m [slew_meas rise_transition q rise [expr {[ev 4] - 0.1e-9}]] [slew_meas fall_transition q fall [expr {[ev 7] - 0.1e-9}]]
lappend m [slew_meas ck_slew_r4 ck rise [expr {[ev 4] - 0.1e-9}]] [slew_meas ck_slew_r7 ck rise [expr {[ev 7] - 0.1e-9}]]
lappend m [slew_meas ck_slew_f2 ck fall [expr {[ev 2] + 2.3e-9}]]
lappend m [slew_meas d_slew_r d rise [expr {$t_dp - 0.1e-9}]] [slew_meas d_slew_f d fall [expr {$t_dp + 0.8e-9}]]
# CLK pin charge per edge and state (window: edge -0.2 ns .. +1.5 ns)
foreach {n k off} [list ckq_rise_idle0 2 0 ckq_rise_idle1 5 0 ckq_rise_capr 4 0 ckq_rise_capf 7 0 \
                   ckq_fall_idle0 2 $hp ckq_fall_idle1 5 $hp ckq_fall_aftr 4 $hp ckq_fall_aftf 7 $hp] {
    set t0 [expr {[ev $k] + $off - 0.2e-9}]
    lappend m ".meas tran $n integ i(Vcks) from=$t0 to=[expr {$t0 + 1.7e-9}]"
}
lappend m ".meas tran dq_rise integ i(Vds) from=[expr {$t_dp - 0.05e-9}] to=[expr {$t_dp + 0.85e-9}]"
lappend m ".meas tran dq_fall integ i(Vds) from=[expr {$t_dp + 0.85e-9}] to=[expr {$t_dp + 1.75e-9}]"
lappend m ".meas tran dq1_fall integ i(Vds) from=[expr {$t_dp1 - 0.05e-9}] to=[expr {$t_dp1 + 0.85e-9}]"
lappend m ".meas tran dq1_rise integ i(Vds) from=[expr {$t_dp1 + 0.85e-9}] to=[expr {$t_dp1 + 1.75e-9}]"
lappend m ".meas tran q_dp1 find v(q) at=$t_dp1"
# supply charge of the cell: cycles (cycle k from 0.5 ns before the falling CLK edge of cycle
# k-1, where D changes, for one period) and D events
foreach {n k0 nc} {e_idle0 2 2 e_idle1 5 2 e_qr 4 1 e_qf 7 1} {
    set t0 [expr {[ev $k0] - $hp - 0.5e-9}]
    lappend m ".meas tran $n integ i(Vdut) from=$t0 to=[expr {$t0 + $nc * $period}]"
}
lappend m ".meas tran e_drise integ i(Vdut) from=[expr {$t_dp - 0.05e-9}] to=[expr {$t_dp + 0.85e-9}]"
lappend m ".meas tran e_dfall integ i(Vdut) from=[expr {$t_dp + 0.85e-9}] to=[expr {$t_dp + 1.75e-9}]"
lappend m ".meas tran e_d1fall integ i(Vdut) from=[expr {$t_dp1 - 0.05e-9}] to=[expr {$t_dp1 + 0.85e-9}]"
lappend m ".meas tran e_d1rise integ i(Vdut) from=[expr {$t_dp1 + 0.85e-9}] to=[expr {$t_dp1 + 1.75e-9}]"
lappend m ".meas tran e_quiet_r integ i(Vdut) from=[expr {$t_qt - 0.05e-9}] to=[expr {$t_qt + 0.85e-9}]"
lappend m ".meas tran e_quiet_f integ i(Vdut) from=[expr {$t_qt + 0.85e-9}] to=[expr {$t_qt + 1.75e-9}]"
set r [experiment arc $ck_arc $ckev $dcap_arc 0 $dev $c_arc [expr {$t_dp1 + 1.9e-9}] [expr {$A(step) * 1e-12}] $m]
if {[sb::get $r q_dp1] eq "" || [sb::get $r q_dp1] < 0.9 * $vdd} { wl::die "arc run: Q=1 not stored before the second D pulse" }
foreach k {cell_rise cell_fall rise_transition fall_transition ck_slew_r4 ck_slew_r7} {
    if {[sb::get $r $k] eq ""} { wl::die "arc run: $k not measured (the cell did not switch?)" }
}
set arcm [dict create]
foreach k {cell_rise cell_fall} { dict set arcm ${k}_ns [expr {[sb::get $r $k] * 1e9}] }
# transitions in Liberty terms: measured threshold time divided by the library's slew derate
foreach k {rise_transition fall_transition} { dict set arcm ${k}_ns [expr {[sb::get $r $k] / $derate * 1e9}] }
dict set arcm clk_slew_rise_ns [expr {([sb::get $r ck_slew_r4] + [sb::get $r ck_slew_r7]) / 2 / $derate * 1e9}]
dict set arcm clk_slew_fall_ns [expr {[sb::get $r ck_slew_f2] / $derate * 1e9}]
dict set arcm d_slew_rise_ns [expr {[sb::get $r d_slew_r] / $derate * 1e9}]
dict set arcm d_slew_fall_ns [expr {[sb::get $r d_slew_f] / $derate * 1e9}]
dict set arcm load_pF [expr {$c_arc * 1e12}]
foreach n {ckq_rise_idle0 ckq_rise_idle1 ckq_rise_capr ckq_rise_capf ckq_fall_idle0 ckq_fall_idle1 ckq_fall_aftr ckq_fall_aftf dq_rise dq_fall dq1_rise dq1_fall} {
    # charge into the pin / VDD, pF; a falling edge draws charge out of the pin
    dict set arcm ${n}_pF [expr {abs([sb::get $r $n]) / $vdd * 1e12}]
}
# energies from the cell's own supply (pJ); the supply delivers -i(Vdut)
# the same windows one cycle later, nothing switching but the tail of the CLK fall: subtracted
foreach x {r f} { set quiet($x) [expr {-[sb::get $r e_quiet_$x] * $vdd}] }
dict set arcm quiet_power_W [expr {$quiet(f) / 0.9e-9}]
foreach {n nc} {e_idle0 2 e_idle1 2 e_qr 1 e_qf 1} { dict set arcm ${n}_pJ [expr {-[sb::get $r $n] * $vdd / $nc * 1e12}] }
# D energies: e_drise / e_dfall with Q = 0 stored, e_d1fall / e_d1rise with Q = 1 stored
foreach n {e_drise e_dfall e_d1fall e_d1rise} x {r f r f} { dict set arcm ${n}_pJ [expr {(-[sb::get $r $n] * $vdd - $quiet($x)) * 1e12}] }
dict set M arc $arcm

# ---- 1b. the CLK->Q ordering at a second load: where the Liberty's cell_rise and cell_fall differ
# most (loads midway between neighbouring indices from the 2nd on, the transition of point 1).
# A cell whose rise and fall delays cross over the loads has them nearly equal somewhere; a swap
# of the two tables is seen where they differ.
set cft [lp::table $L [lp::group $arc cell_fall]]
set i2 [dict get $crt idx2]
set best -1
for {set j 1} {$j < [llength $i2] - 1} {incr j} {
    set at2 [dict create input_net_transition [expr {$s_arc * 1e9}] total_output_net_capacitance \
        [expr {([lindex $i2 $j] + [lindex $i2 [expr {$j + 1}]]) / 2.0}]]
    set rr [lp::interp $crt $at2]; set ff [lp::interp $cft $at2]
    set d [expr {abs($rr - $ff) / min($rr, $ff)}]
    if {$d > $best} { set best $d; set c_arc2 [expr {[dict get $at2 total_output_net_capacitance] * 1e-12}] }
}
set m {}
lappend m [delay_meas cell_rise ck rise q rise [expr {[ev 4] - 0.1e-9}]]
lappend m [delay_meas cell_fall ck rise q fall [expr {[ev 7] - 0.1e-9}]]
lappend m [slew_meas ck_slew_r4 ck rise [expr {[ev 4] - 0.1e-9}]] [slew_meas ck_slew_r7 ck rise [expr {[ev 7] - 0.1e-9}]]
set r [experiment arc2 $ck_arc $ckev $dcap_arc 0 $dev $c_arc2 [expr {[ev 8]}] [expr {$A(step) * 1e-12}] $m]
foreach k {cell_rise cell_fall ck_slew_r4 ck_slew_r7} {
    if {[sb::get $r $k] eq ""} { wl::die "arc2 run: $k not measured (the cell did not switch?)" }
}
dict set M arc2 [dict create cell_rise_ns [expr {[sb::get $r cell_rise] * 1e9}] cell_fall_ns [expr {[sb::get $r cell_fall] * 1e9}] \
    clk_slew_rise_ns [expr {([sb::get $r ck_slew_r4] + [sb::get $r ck_slew_r7]) / 2 / $derate * 1e9}] load_pF [expr {$c_arc2 * 1e12}]]
puts "measured arc: [dict map {k v} $arcm {format %.5g $v}]"

# ---- 2. setup and hold by bisection (count-limited) ----
lassign [calibrate ck rise $s_con] ck_con ck_con_s
lassign [calibrate d rise $s_con_d] d_con_r d_con_rs
lassign [calibrate d fall $s_con_d] d_con_f d_con_fs
set cstep [expr {$A(cstep) * 1e-12}]
# One trial: capture at edge 1 (edge 0 sets the old state). kind setup|hold, dir rise|fall (of D).
# x: setup: D changes x before edge 1 (input times); hold: D changes x after edge 1.
proc ctrial {kind dir x tag} {
    global ck_con d_con_r d_con_f c_con cstep vdd th_in hp low_min
    set e0 [ev 0]; set e1 [ev 1]
    set dcap [expr {$dir eq "rise" ? $d_con_r : $d_con_f}]
    set new [expr {$dir eq "rise" ? 1 : 0}]   ;# D's level after its transition
    set old [expr {1 - $new}]
    if {$kind eq "setup"} {
        # old state captured at edge 0, D moves to the new value x before edge 1; Q must follow
        set init $old; set dev [list [expr {$e1 - $x}] $new]; set qdir [expr {$new ? "rise" : "fall"}]
    } else {
        # D = new value before edge 0 (old Q = new), opposite value captured at edge 1, D moves back x after
        set init $new; set dev [list [expr {$e0 + $hp}] $old [expr {$e1 + $x}] $new]; set qdir [expr {$new ? "fall" : "rise"}]
    }
    set tstop [expr {$e1 + $hp + 0.4e-9}]
    set m [list [delay_meas tcq ck rise q $qdir [expr {$e1 - 0.1e-9}]]]
    set h [expr {$th_in * $vdd}]
    lappend m ".meas tran tck when v(ck)=$h rise=1 td=[expr {$e1 - 0.1e-9}]"
    set dd [expr {$new ? "rise" : "fall"}]
    set td [expr {$kind eq "setup" ? $e1 - $x - 0.1e-9 : $e1 + $x - 0.1e-9}]
    lappend m ".meas tran tdp when v(d)=$h $dd=1 td=$td"
    lappend m ".meas tran qend find v(q) at=[expr {$tstop - 0.05e-9}]"
    set tq [expr {$e1 + 0.6 * $hp}]
    lappend m ".meas tran qmax max v(q) from=$tq to=$tstop" ".meas tran qmin min v(q) from=$tq to=$tstop"
    # a second crossing of the output threshold after the edge: Q went back (glitch)
    lappend m ".meas tran qback when v(q)=[expr {0.5 * $vdd}] cross=2 td=[expr {$e1 - 0.1e-9}]"
    set ckev [list $e0 1 [expr {$e1 - $low_min}] 0 $e1 1 [expr {$e1 + $hp}] 0]
    set r [experiment $tag $ck_con $ckev $dcap $init $dev $c_con $tstop $cstep $m]
    return [list $qdir $r]
}
# pass: Q reaches the captured value with CLK->Q within 10 % of its reference (data long
# before / after the edge), does not cross half VDD again, and from 0.6 half-periods after the
# edge to the end stays within 10 % of VDD of the captured value
proc cpass {qdir r ref} {
    global vdd
    set t [sb::get $r tcq]; set qe [sb::get $r qend]
    if {$t eq "" || $qe eq ""} { return 0 }
    if {$t > 1.1 * $ref || [sb::get $r qback] ne ""} { return 0 }
    if {$qdir eq "rise"} { return [expr {$qe > 0.9 * $vdd && [sb::get $r qmin] > 0.9 * $vdd}] }
    return [expr {$qe < 0.1 * $vdd && [sb::get $r qmax] < 0.1 * $vdd}]
}
proc constraint {kind dir} {
    global hp
    set tag ${kind}_$dir
    # reference: data far from the edge (half a period less 0.5 ns)
    set far [expr {$hp - 0.5e-9}]
    lassign [ctrial $kind $dir $far ${tag}_ref] qdir rref
    set ref [sb::get $rref tcq]
    if {$ref eq "" || ![cpass $qdir $rref $ref]} { wl::die "$tag: reference trial does not capture" }
    set hi $far; set lo [expr {-$far}]
    lassign [ctrial $kind $dir $lo ${tag}_lo] qdir rlo
    if {[cpass $qdir $rlo $ref]} { wl::die "$tag: data [expr {$far * 1e9}] ns on the wrong side of the edge still passes" }
    set best $rref
    for {set i 0} {$i < 12} {incr i} {
        set mid [expr {($hi + $lo) / 2}]
        lassign [ctrial $kind $dir $mid ${tag}_$i] qdir r
        if {[cpass $qdir $r $ref]} { set hi $mid; set best $r } else { set lo $mid }
    }
    # the constraint in pin terms: D crossing vs CLK crossing at the pins, on the passing bound
    set t_ck [sb::get $best tck]; set t_d [sb::get $best tdp]
    set v [expr {$kind eq "setup" ? $t_ck - $t_d : $t_d - $t_ck}]
    return [dict create value_ns [expr {$v * 1e9}] ref_clkq_ns [expr {$ref * 1e9}] resolution_ps [expr {($hi - $lo) * 1e12}]]
}
set con [dict create clk_slew_ns [expr {$ck_con_s / $derate * 1e9}] d_slew_rise_ns [expr {$d_con_rs / $derate * 1e9}] \
    d_slew_fall_ns [expr {$d_con_fs / $derate * 1e9}]]
foreach kind {setup hold} { foreach dir {rise fall} { dict set con ${kind}_$dir [constraint $kind $dir] } }
dict set M constraint $con
puts "measured constraints: $con"

# ---- 3. minimum pulse widths of CLK (capture still within 10 % of the reference CLK->Q) ----
# CLK driven at the table point (rising edge tuned; the falling edge as that drive gives it)
lassign [calibrate ck rise $s_mpw] ck_mpw ck_mpw_s ck_mpw_sf
proc ptrial {kind w tag} {
    global ck_mpw dcap_arc c_con cstep vdd th_in hp
    set e0 [ev 0]; set e1 [ev 1]
    if {$kind eq "high"} {
        # edge 0 captures 0; D rises in the low phase; edge 1 is a high pulse of width w
        set ckev [list $e0 1 [expr {$e0 + $hp}] 0 $e1 1 [expr {$e1 + $w}] 0]
        set dev [list [expr {$e0 + $hp}] 1]; set tc $e1
    } else {
        # edge 0 captures 0; D rises in the high phase; CLK low for w, then the capturing edge
        set f [expr {$e0 + $hp}]
        set ckev [list $e0 1 $f 0 [expr {$f + $w}] 1 [expr {$f + $w + $hp}] 0]
        set dev [list [expr {$e0 + 0.6 * $hp}] 1]; set tc [expr {$f + $w}]
    }
    set tstop [expr {$tc + $hp + 0.5e-9}]
    set h [expr {$th_in * $vdd}]
    set m [list [delay_meas tcq ck rise q rise [expr {$tc - 0.1e-9}]]]
    if {$kind eq "high"} {
        lappend m ".meas tran tw trig v(ck) val=$h rise=1 td=[expr {$tc - 0.1e-9}] targ v(ck) val=$h fall=1 td=[expr {$tc - 0.1e-9}]"
    } else {
        lappend m ".meas tran tw trig v(ck) val=$h fall=1 td=[expr {$e0 + $hp - 0.1e-9}] targ v(ck) val=$h rise=1 td=[expr {$e0 + $hp - 0.1e-9}]"
    }
    lappend m ".meas tran qend find v(q) at=[expr {$tstop - 0.05e-9}]"
    return [experiment $tag $ck_mpw $ckev $dcap_arc 0 $dev $c_con $tstop $cstep $m]
}
proc ppass {r ref} {
    global vdd
    set t [sb::get $r tcq]; set qe [sb::get $r qend]
    expr {$t ne "" && $qe ne "" && [sb::get $r tw] ne "" && $t <= 1.1 * $ref && $qe > 0.9 * $vdd}
}
proc pulse {kind} {
    global hp
    set rref [ptrial $kind $hp mpw_${kind}_ref]
    set ref [sb::get $rref tcq]
    if {$ref eq ""} { wl::die "min pulse $kind: reference trial does not capture" }
    set hi $hp; set lo 0.0; set best $rref
    for {set i 0} {$i < 12} {incr i} {
        set mid [expr {($hi + $lo) / 2}]
        set r [ptrial $kind $mid mpw_${kind}_$i]
        if {[ppass $r $ref]} { set hi $mid; set best $r } else { set lo $mid }
    }
    return [dict create value_ns [expr {[sb::get $best tw] * 1e9}] ref_clkq_ns [expr {$ref * 1e9}] resolution_ps [expr {($hi - $lo) * 1e12}]]
}
dict set M min_pulse_width [dict create high [pulse high] low [pulse low] \
    clk_slew_rise_ns [expr {$ck_mpw_s / $derate * 1e9}] clk_slew_fall_ns [expr {$ck_mpw_sf / $derate * 1e9}]]
puts "measured min pulse widths: [dict get $M min_pulse_width]"

# ---- 4. leakage: steady state per (CLK, D, stored Q) ----
# The state is written by the bench itself (one capture, then CLK and D set and held), and the
# supply current averaged over the last microsecond of 20 us: the clock chain's virtual ground
# settles within about 1 us, so this is the DC leakage without naming internal nodes.
set leak {}
foreach ckv {0 1} {
    foreach dv {0 1} {
        foreach qv {0 1} {
            set tag leak_c${ckv}d${dv}q$qv
            set ckl [list 1e-9 1 3.5e-9 0]
            if {$ckv} { lappend ckl 6e-9 1 }
            set m [list ".meas tran ileak avg i(Vdut) from=19e-6 to=20e-6" ".meas tran vq find v(q) at=20e-6"]
            set r [experiment $tag [drv 10e-15] $ckl [drv 10e-15] $qv [list 12e-9 $dv] $c_arc 20e-6 10e-9 $m]
            set vq [sb::get $r vq]
            if {$vq eq "" || abs($vq - $qv * $vdd) > 0.1 * $vdd} { wl::die "$tag: the cell does not hold Q=$qv (v(q)=$vq)" }
            dict set leak "CLK $ckv D $dv Q $qv" [expr {-[sb::get $r ileak] * $vdd}]
        }
    }
}
dict set M leakage_W $leak
puts "measured leakage (W): $leak"
