# CLK->Q delay, transition and energy tables (one run per CLK transition x load); pin charges, CLK
# and D energy from the smallest-load runs.
# Run layout: rising CLK edge k at 50 % time e_k = 0.2 ns + pr + k*per: its ramp from e_k - pr,
# flat high tq (`high` + 15 ns/pF of load: Q and the chain settle), falling ramp from c_k, a D slot
# 0.3 ns after the fall ended (one D edge or none) and `low` of flat low before the next ramp.
#  * smallest load (j = 0), 5 edges: D rises in slot 0 and falls in slot 2, so edge 0 sets Q = 0,
#    edge 1 makes Q rise, edge 2 keeps Q = 1, edge 3 makes Q fall, edge 4 keeps Q = 0. Energy
#    windows: a rising edge = its high phase (e_k - pr .. c_k); a falling edge = the whole low phase
#    of a period without a D change; D = its slot minus the same slot without a D change in the
#    same state. Pin charges over the same windows.
#  * other loads, 3 edges: D rises in slot 0 and falls in slot 1, edge 1 makes Q rise, edge 2
#    makes Q fall (delays, transitions and the high-phase energy of both; the no-change edge they
#    are referred to comes from the j = 0 run of the same row).
# Edges that only set a state (edge 0, falls and D edges outside the measured windows) have 3
# points; the measured ones the driver's shape.
namespace eval delay {
    # maximum integrator step per load column, against a 5 ps reference of the whole table: at
    # 1 fF Q's edge lasts a few ps (at 10 ps its 20-80 % transition came out 3.8 % off; at 7 ps
    # within 2.2 %, CLK->Q within 0.2 ps, charges within 0.7 %); at every other load 20 ps moves
    # CLK->Q by at most 0.4 ps and transitions by 1 %. Left to the error control alone (maximum
    # step 300 ps) the slowest CLK edges came out up to 60 ps off.
    variable tmax0 7e-12
    variable tmax 20e-12
}

proc delay::run {S i j} {
    variable tmax0; variable tmax
    dict with S {}
    set s [lindex $d1 $i]
    set cl [lindex $d2 $j]
    lassign [bench::ext $ext $s] pr qr pf qf sp
    set tq [expr {$bench::high + 1.5e4 * $cl}]
    set per [expr {$pr + $qr + $tq + $pf + $qf + 0.3e-9 + $sp + $bench::low}]
    set ne [expr {$j == 0 ? 5 : 3}]
    for {set k 0} {$k < $ne} {incr k} {
        set e($k) [expr {0.2e-9 + $pr + $k * $per}]
        set a($k) [expr {$e($k) - $pr}]
        set c($k) [expr {$e($k) + $qr + $tq}]
        set f($k) [expr {$c($k) + $pf}]
        set w($k) [expr {$f($k) + $qf + 0.3e-9}]
    }
    set ck {}
    for {set k 0} {$k < $ne} {incr k} {
        lappend ck [list rise $e($k) $s [expr {$k == 0}]]
        # falls: shaped where a window of the j = 0 run follows them
        if {$k < $ne - 1} { lappend ck [list fall $f($k) $s [expr {$j > 0}]] }
    }
    if {$j == 0} {
        set dd [list [list rise [expr {$w(0) + $pr}] $s 0] [list fall [expr {$w(2) + $pf}] $s 0]]
        set tstop [expr {$c(4) + 10e-12}]
        set e1 1; set e3 3
    } else {
        set dd [list [list rise [expr {$w(0) + $pr}] $s 1] [list fall [expr {$w(1) + $pf}] $s 1]]
        set tstop [expr {$c(2) + 10e-12}]
        set e1 1; set e3 2
    }
    sp::pwl vck [stim::pwl $shape $vdd 0 $ck [expr {$j > 0}]]
    bench::all_d $bits [stim::pwl $shape $vdd 0 $dd [expr {$j > 0}]]
    bench::all_cl $bits $cl
    sp::tran $tstop [expr {$j == 0 ? $tmax0 : $tmax}]
    set h [expr {$vdd / 2}]; set v20 [expr {0.2 * $vdd}]; set v80 [expr {0.8 * $vdd}]
    set g [format %.12g $a($e1)]; set g3 [format %.12g $a($e3)]
    # supply and CLK pin charges are the cell's, the same for every bit
    set m [sp::meas [list \
        qr "integ i(vddc) from=$g to=[format %.12g $c($e1)]" \
        qf "integ i(vddc) from=$g3 to=[format %.12g $c($e3)]"]]
    if {$j == 0} {
        foreach {n from to src} [list qn1 $a(2) $c(2) vddc  qn0 $a(4) $c(4) vddc  qf0 $c(3) $a(4) vddc \
            qf1 $c(1) $a(2) vddc  qdr0 $w(0) $a(1) vddc  qdr1 $w(3) $a(4) vddc  qdf0 $w(2) $a(3) vddc \
            qdf1 $w(1) $a(2) vddc  ckr1 $a(2) $c(2) vck  ckr0 $a(4) $c(4) vck  ckc1 $a(1) $c(1) vck \
            ckc0 $a(3) $c(3) vck  ckf0 $c(3) $a(4) vck  ckf1 $c(1) $a(2) vck] {
            lappend specs2 $n "integ i($src) from=[format %.12g $from] to=[format %.12g $to]"
        }
        set m [dict merge $m [sp::meas $specs2]]
    }
    for {set b 0} {$b < $bits} {incr b} {
        set q v(q$b)
        set mb [sp::meas [list \
            cr "trig v(ck) val=$h rise=1 td=$g targ $q val=$h rise=1 td=$g" \
            rt "trig $q val=$v20 rise=1 td=$g targ $q val=$v80 rise=1 td=$g" \
            cf "trig v(ck) val=$h rise=1 td=$g3 targ $q val=$h fall=1 td=$g3" \
            ft "trig $q val=$v80 fall=1 td=$g3 targ $q val=$v20 fall=1 td=$g3" \
            q1 "find $q at=[format %.12g $c($e1)]" q0 "find $q at=[format %.12g $c($e3)]"]]
        set kv [list cell_rise [dict get $mb cr] cell_fall [dict get $mb cf] rise_transition [dict get $mb rt] \
            fall_transition [dict get $mb ft] q_hi [dict get $mb q1] q_lo [dict get $mb q0] \
            chg_rise [dict get $m qr] chg_fall [dict get $m qf]]
        if {$j == 0} {
            # D slot charges of bit b: its own D source; the supply's D energy is the cell's with
            # every bit switching (divided among the bits by char.tcl)
            set md [sp::meas [list dr "integ i(vd$b) from=[format %.12g $w(0)] to=[format %.12g $a(1)]" \
                df "integ i(vd$b) from=[format %.12g $w(2)] to=[format %.12g $a(3)]"]]
            lappend kv chg_nc1 [dict get $m qn1] chg_nc0 [dict get $m qn0] chg_ckf0 [dict get $m qf0] \
                chg_ckf1 [dict get $m qf1] chg_drise [expr {[dict get $m qdr0] - [dict get $m qdr1]}] \
                chg_dfall [expr {[dict get $m qdf0] - [dict get $m qdf1]}] \
                pin_d_rise [dict get $md dr] pin_d_fall [dict get $md df] \
                pin_ck_rise1 [dict get $m ckr1] pin_ck_rise0 [dict get $m ckr0] pin_ck_cap1 [dict get $m ckc1] \
                pin_ck_cap0 [dict get $m ckc0] pin_ck_fall0 [dict get $m ckf0] pin_ck_fall1 [dict get $m ckf1]
        }
        lappend kv win_rise [expr {$c($e1) - $a($e1)}] win_fall [expr {$a([expr {$e1 + 1}]) - $c($e1)}] \
            slew $s load $cl
        bench::res delay $b $i $j $kv
    }
}
