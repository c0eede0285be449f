# Measurements of flow/resim.tcl (sourced by it), at index points of every table: the CLK->Q
# arc with CLK charges and cycle energies, D pin charges and energies, setup/hold and minimum
# pulse widths (each a band test around the Liberty's entry), leakage per state. Results in M.
# Stimulus times never come from the Liberty under test except the constraint and pulse-width
# trials, which are placed at the entry +- its tolerance (flow/resim_checks.tcl) by design.

# ---- the Liberty groups of each bit ----
proc pin_group {p} {
    global C A
    set g [lp::group $C pin $p]
    if {$g eq ""} { wl::die "no pin $p in $A(lib)" }
    return $g
}
proc timing_group {pin type} {
    global ckpin
    foreach tg [lp::groups [pin_group $pin] timing] {
        if {[lp::attr $tg related_pin] eq $ckpin && [lp::attr $tg timing_type] eq $type} { return $tg }
    }
    return ""
}
proc table_of {tg name} {
    global L
    if {$tg eq "" || [lp::group $tg $name] eq ""} { return "" }
    return [lp::table $L [lp::group $tg $name]]
}
# the index points to re-simulate: the four corners and one interior point of a 2-D table (its
# row and column differ, so a transposed table is seen), the two ends and one interior point of
# a 1-D table
proc points2 {n1 n2} {
    set i [expr {max(1, ($n1 - 1) / 3)}]; set j [expr {$n2 - 1 - max(1, ($n2 - 1) / 3)}]
    set e1 [expr {$n1 - 1}]; set e2 [expr {$n2 - 1}]
    return [lsort -unique [list [list 0 0] [list 0 $e2] [list $e1 0] [list $e1 $e2] [list $i $j]]]
}
proc points1 {n} { return [lsort -integer -unique [list 0 [expr {max(1, ($n - 1) / 3)}] [expr {$n - 1}]]] }
# the index of every bit's table of one kind must be the same (one stimulus serves all bits)
proc common_index {tabs what} {
    set t0 [lindex $tabs 0]
    foreach t $tabs {
        if {$t eq ""} { wl::die "no $what table" }
        foreach k {idx1 idx2} { if {[dict get $t $k] ne [dict get $t0 $k]} { wl::die "$what tables of the bits differ in $k" } }
    }
    return [list [dict get $t0 idx1] [dict get $t0 idx2]]
}
set arcs [lmap b $bits {timing_group [lindex $b 1] rising_edge}]
foreach a $arcs b $bits { if {$a eq ""} { wl::die "no $ckpin -> [lindex $b 1] rising_edge arc in $A(lib)" } }
lassign [common_index [lmap a $arcs {table_of $a cell_rise}] "CLK->Q cell_rise"] di1 di2
set hp0 [expr {$corner eq "typ" ? 2.5e-9 : 4e-9}]   ;# the shortest half period of every bench
set M [dict create]

# ---- 1. CLK->Q arc at (CLK transition index i, load index j): delays, transitions, CLK pin
# charge per edge, supply energy per cycle. Edges r0..r4 (rising, 50 % pin times): r0 stores 0,
# r1 idle (D = Q = 0), r2 captures 1 (D rose in the low phase before), r3 idle (D = Q = 1),
# r4 captures 0. CLK high `hi` (window closed, Q settled), low `lo` (at least the CLK-low time
# the Liberty states between the edges' 2 % points). Cycle k's energy window runs from where
# the CLK fall of cycle k-1 starts to where the fall of cycle k starts (one fall, one rise, the
# D change and the high phase). D is driven by the fixed drive and changes 1 ns after the CLK
# fall has settled.
# 50 ps before the pin edge at t (50 % time) leaves 2 % of the swing: the start of its measures
proc td {t ck dir} { expr {$t - [dict get $ck before_$dir] - 0.05e-9} }
proc arc_point {i j} {
    global di1 di2 hp0 low_min nb ckpin vdd
    set sc [expr {[lindex $di1 $i] * 1e-9}]; set cl [expr {[lindex $di2 $j] * 1e-12}]
    set ck [drive $sc]
    set dd [fixed_drive]
    set hi [expr {max($hp0, [dict get $ck after_rise] + 1.8e-9 + 1.5e4 * $cl)}]
    set lo [expr {max($hp0, [dict get $ck after_fall] + $low_min + [dict get $ck before_rise])}]
    set P [expr {$hi + $lo}]
    set t0 [expr {[dict get $ck before_rise] + 0.3e-9}]
    set ev {}
    for {set k 0} {$k <= 4} {incr k} {
        set re($k) [expr {$t0 + $k * $P}]; set f($k) [expr {$re($k) + $hi}]
        set w($k) [expr {$f($k) - [dict get $ck before_fall] - 0.05e-9}]   ;# where fall k starts
        lappend ev $re($k) 1 $f($k) 0
    }
    set tdr [expr {$f(1) + [dict get $ck after_fall] + 1.0e-9}]
    set tdf [expr {$f(3) + [dict get $ck after_fall] + 1.0e-9}]
    set dstart(1) [expr {$tdr - [dict get $dd before_rise] - 0.05e-9}]; set dstart(3) [expr {$tdf - [dict get $dd before_fall] - 0.05e-9}]
    set tstop [expr {$f(4) + [dict get $ck after_fall] + 1.2e-9}]
    set drives [dict create ck [list $ck 0 $ev]]
    for {set b 0} {$b < $nb} {incr b} { dict set drives d$b [list $dd 0 [list $tdr 1 $tdf 0]] }
    set m {}
    for {set b 0} {$b < $nb} {incr b} {
        lappend m [delay_meas cell_rise$b ck rise q$b rise [td $re(2) $ck rise]] [delay_meas cell_fall$b ck rise q$b fall [td $re(4) $ck rise]]
        lappend m [slew_meas rise_transition$b q$b rise [td $re(2) $ck rise]] [slew_meas fall_transition$b q$b fall [td $re(4) $ck rise]]
    }
    lappend m [slew_meas ck_slew_r2 ck rise [td $re(2) $ck rise]] [slew_meas ck_slew_r4 ck rise [td $re(4) $ck rise]] \
        [slew_meas ck_slew_f1 ck fall [td $f(1) $ck fall]] [slew_meas ck_slew_f3 ck fall [td $f(3) $ck fall]] \
        [slew_meas d_slew_r d0 rise [expr {$tdr - 0.3e-9}]] [slew_meas d_slew_f d0 fall [expr {$tdf - 0.3e-9}]]
    # CLK pin charge per edge: from 50 ps before the edge starts until the next edge starts or
    # 1.2 ns after it has settled
    foreach {n k} {idle0 1 capr 2 idle1 3 capf 4} {
        set a [td $re($k) $ck rise]
        lappend m ".meas tran ckq_rise_$n integ i(Vcks) from=$a to=[expr {min($w($k), $re($k) + [dict get $ck after_rise] + 1.2e-9)}]"
    }
    foreach {n k} {idle0 1 aftr 2 idle1 3 aftf 4} {
        # (ending before a D change: D couples into the stack transistor CLK drives)
        set to [expr {$k < 4 ? min([td $re([expr {$k + 1}]) $ck rise], $f($k) + [dict get $ck after_fall] + 1.2e-9) : $tstop}]
        if {[info exists dstart($k)]} { set to [expr {min($to, $dstart($k))}] }
        lappend m ".meas tran ckq_fall_$n integ i(Vcks) from=$w($k) to=$to"
    }
    foreach {n k} {e_idle0 1 e_qr 2 e_idle1 3 e_qf 4} {
        lappend m ".meas tran $n integ i(Vdut) from=$w([expr {$k - 1}]) to=$w($k)"
    }
    lappend m ".meas tran q_r3 find v(q0) at=$re(3)"
    set r [experiment arc_${i}_$j $drives $cl $tstop [stepfor [expr {min([qedge $cl], 2 * $sc)}]] $m]
    if {[sb::get $r q_r3] eq "" || [sb::get $r q_r3] < 0.9 * $vdd} { wl::die "arc run ($i, $j): Q=1 not stored by the capturing edge" }
    set out [dict create i $i j $j load_pF [expr {$cl * 1e12}] period_ns [expr {$P * 1e9}]]
    foreach x {ck_slew_r2 ck_slew_r4 ck_slew_f1 ck_slew_f3 d_slew_r d_slew_f} {
        if {[sb::get $r $x] eq ""} { wl::die "arc run ($i, $j): $x not measured" }
    }
    dict set out clk_slew_rise_ns [libslew [expr {([sb::get $r ck_slew_r2] + [sb::get $r ck_slew_r4]) / 2}]]
    dict set out clk_slew_fall_ns [libslew [expr {([sb::get $r ck_slew_f1] + [sb::get $r ck_slew_f3]) / 2}]]
    dict set out d_slew_rise_ns [libslew [sb::get $r d_slew_r]]
    dict set out d_slew_fall_ns [libslew [sb::get $r d_slew_f]]
    for {set b 0} {$b < $nb} {incr b} {
        foreach x {cell_rise cell_fall rise_transition fall_transition} {
            set v [sb::get $r $x$b]
            if {$v eq ""} { wl::die "arc run ($i, $j): $x of bit $b not measured (the cell did not switch?)" }
            dict set out bit$b ${x}_ns [expr {[string match cell_* $x] ? $v * 1e9 : [libslew $v]}]
        }
    }
    foreach n {rise_idle0 rise_capr rise_idle1 rise_capf fall_idle0 fall_aftr fall_idle1 fall_aftf} {
        dict set out ckq_${n}_pF [expr {abs([sb::get $r ckq_$n]) / $vdd * 1e12}]
    }
    foreach n {e_idle0 e_qr e_idle1 e_qf} { dict set out ${n}_pJ [expr {-[sb::get $r $n] * $vdd * 1e12}] }
    return $out
}
set arcpts {}
foreach p [points2 [llength $di1] [llength $di2]] { lappend arcpts [arc_point {*}$p] }
dict set M arc $arcpts
puts "measured CLK->Q at [llength $arcpts] points"

# ---- 2. D pin charge and energy at D transition index k (the D pin power table's index) ----
# CLK (fixed drive) stores 0; with CLK low a D pulse (rise, fall: Q = 0 stored); D rises, a CLK
# pulse stores 1; a D pulse (fall, rise: Q = 1), each pulse 3 ns after the CLK fall. Each D edge
# has a window of its own; two quiet windows of the same length follow (nothing switching) and
# are subtracted.
set dpw [lmap b $bits {table_of [lp::group [pin_group [lindex $b 0]] internal_power] rise_power}]
set dpidx [expr {[lindex $dpw 0] eq "" ? $di1 : [lindex [common_index $dpw "D rise_power"] 0]}]
proc d_point {k} {
    global dpidx nb vdd
    set sd [expr {[lindex $dpidx $k] * 1e-9}]
    set dd [drive $sd]
    set ck [fixed_drive]
    set wd [expr {max([dict get $dd before_rise] + [dict get $dd after_rise], [dict get $dd before_fall] + [dict get $dd after_fall]) + 0.6e-9}]
    set hi [expr {[dict get $ck after_rise] + 1.8e-9}]
    # D pulses start only once the clock chain has settled after the CLK fall (its virtual ground
    # takes over 1 ns at slow): that energy is the clock's, not D's
    set settle 3e-9
    set r0 [expr {[dict get $ck before_rise] + 0.3e-9}]
    set f0 [expr {$r0 + $hi}]
    set t1 [expr {$f0 + [dict get $ck after_fall] + $settle + [dict get $dd before_rise]}]
    set t2 [expr {$t1 + $wd}]; set t3 [expr {$t2 + $wd}]
    set r1 [expr {$t3 + $wd + [dict get $ck before_rise]}]
    set f1 [expr {$r1 + $hi}]
    set t4 [expr {$f1 + [dict get $ck after_fall] + $settle + [dict get $dd before_fall]}]
    set t5 [expr {$t4 + $wd}]; set t6 [expr {$t5 + $wd}]; set t7 [expr {$t6 + $wd}]
    set drives [dict create ck [list $ck 0 [list $r0 1 $f0 0 $r1 1 $f1 0]]]
    for {set b 0} {$b < $nb} {incr b} { dict set drives d$b [list $dd 0 [list $t1 1 $t2 0 $t3 1 $t4 0 $t5 1]] }
    set m {}
    foreach {n t dir} [list drise $t1 rise dfall $t2 fall d1fall $t4 fall d1rise $t5 rise quiet_r $t6 rise quiet_f $t7 fall] {
        set a [expr {$t - [dict get $dd before_$dir] - 0.05e-9}]
        for {set b 0} {$b < $nb} {incr b} { lappend m ".meas tran q_${n}_$b integ i(Vd${b}s) from=$a to=[expr {$a + $wd}]" }
        lappend m ".meas tran e_$n integ i(Vdut) from=$a to=[expr {$a + $wd}]"
    }
    lappend m [slew_meas d_slew_r d0 rise [expr {$t1 - [dict get $dd before_rise] - 0.1e-9}]] \
        [slew_meas d_slew_f d0 fall [expr {$t4 - [dict get $dd before_fall] - 0.1e-9}]] ".meas tran q_t4 find v(q0) at=[expr {$t4 - [dict get $dd before_fall] - 0.1e-9}]"
    set r [experiment d_$k $drives 10e-15 [expr {$t7 + $wd}] [stepfor [expr {2 * $sd}]] $m]
    if {[sb::get $r q_t4] eq "" || [sb::get $r q_t4] < 0.9 * $vdd} { wl::die "D run $k: Q=1 not stored before the second D pulse" }
    set out [dict create k $k d_slew_rise_ns [libslew [sb::get $r d_slew_r]] d_slew_fall_ns [libslew [sb::get $r d_slew_f]]]
    foreach x {r f} { set quiet($x) [expr {-[sb::get $r e_quiet_$x] * $vdd}] }
    foreach n {drise dfall d1fall d1rise} x {r f f r} {
        # energy of all bits' D edges together (J -> pJ) less the quiet window's
        dict set out e_${n}_pJ [expr {(-[sb::get $r e_$n] * $vdd - $quiet($x)) * 1e12}]
        for {set b 0} {$b < $nb} {incr b} { dict set out bit$b dq_${n}_pF [expr {abs([sb::get $r q_${n}_$b]) / $vdd * 1e12}] }
    }
    return $out
}
dict set M d [lmap k [points1 [llength $dpidx]] {d_point $k}]
puts "measured D charge and energy at [llength [dict get $M d]] points"

source [file join [file dirname [info script]] resim_trials.tcl]

# ---- 5. leakage: steady state per (CLK, D, stored Q), every bit alike ----
# The state is written by the bench itself (one capture, then CLK and D set and held), and the
# supply current averaged over the last microsecond of 20 us: the clock chain's virtual ground
# settles within a few us (10 us left states up to 12 % off at typ), so this is the DC leakage without naming internal nodes.
set leak {}
foreach ckv {0 1} {
    foreach dv {0 1} {
        foreach qv {0 1} {
            set tag leak_c${ckv}d${dv}q$qv
            set ckl [list 1e-9 1 3.5e-9 0]
            if {$ckv} { lappend ckl 6e-9 1 }
            set drives [dict create ck [list [fixed_drive] 0 $ckl]]
            for {set b 0} {$b < $nb} {incr b} { dict set drives d$b [list [fixed_drive] $qv [list 12e-9 $dv]] }
            set m [list ".meas tran ileak avg i(Vdut) from=19e-6 to=20e-6"]
            for {set b 0} {$b < $nb} {incr b} { lappend m ".meas tran vq$b find v(q$b) at=20e-6" }
            set r [experiment $tag $drives 10e-15 20e-6 10e-9 $m]
            for {set b 0} {$b < $nb} {incr b} {
                set vq [sb::get $r vq$b]
                if {$vq eq "" || abs($vq - $qv * $vdd) > 0.1 * $vdd} { wl::die "$tag: bit $b does not hold Q=$qv (v(q$b)=$vq)" }
            }
            dict set leak "CLK $ckv D $dv Q $qv" [expr {-[sb::get $r ileak] * $vdd}]
        }
    }
}
dict set M leakage_W $leak
puts "measured leakage (W): $leak"
