# Setup and hold, 4 x 4 (CLK transition x D transition), one session per kind. One trial is one
# short transient with one test:
#   setup_rise: D = 0, edge e0 sets Q = 0; D rises x before the test edge e1: Q must rise
#   setup_fall: D = 1, e0 sets Q = 1; D falls x before e1: Q must fall
#   hold_rise:  D = 1, e0 sets Q = 1; D falls (far from any edge), D = 0 at e1, rises x after: Q must fall
#   hold_fall:  D = 0, e0 sets Q = 0; D rises (far), D = 1 at e1, falls x after: Q must rise
# Times are 50 % points. A trial passes when Q makes its transition, its first 50 % crossing comes
# within 1.1 x the reference CLK->Q (D far from the edge: setup 2 ns or more before it, hold at the
# top of the bracket; one reference per CLK transition), Q does not cross 50 % a second time, and
# Q is within 10 % of VDD of the right rail at the check (bench::qcheck): setup `high` after the test edge ended
# (CLK still high; D moved before the edge), hold 0.5 ns after CLK fell (`high` after the edge
# ended and 0.5 ns after D's edge).
# The initialising pulse (a fast rising edge: bench::fast; a fall as long as the index's) stays high
# until exactly `recover` of flat low is left before e1, so an edge pushed later by its D
# transition never gets a longer, more recovered low phase than the Liberty states. Every bit of a multi-bit register has its own
# offset and search in the same trials.
namespace eval cons {
    # maximum integrator step of a trial: CLK->Q at 40 ps came out 2 ps long at 18.6 ps CLK, and
    # where CLK->Q pushes out slowly as D comes late (18.6 ps CLK, 2.5 ns D) 1 % on the reference
    # is 20 ps on the hold; at 20 ps every entry at typ is within 7 ps of a 5 ps reference
    variable tmax 20e-12
    # final bracket (s): the entry is the passing end, at most this above the failing end
    variable res 3e-12
}

# brackets of a point (s): the first point (fastest CLK and D) is the probe, with wide brackets;
# its hold h0 places the others. Measured on the schematic at typ and slow, setup lies within
# -0.2 rcl .. 0.45 rdl and hold within h0 - 0.15 rdl .. h0 + 0.4 rcl + 0.35 rdl (rcl, rdl: 0-100 %
# time of linear ramps of the same 20-80 % transitions); the brackets add margin (more for the
# driver's tails), and a bracket never crossed fails the point.
proc cons::brackets {i j cs ds h0} {
    set rcl [expr {$cs / 0.6}]; set rdl [expr {$ds / 0.6}]
    if {$i == 0 && $j == 0} { return {-0.5e-9 0.5e-9 -0.3e-9 4e-9} }
    return [list [expr {-0.3e-9 - 0.4 * $rcl - 0.2 * $rdl}] [expr {0.3e-9 + 0.2 * $rcl + 0.6 * $rdl}] \
        [expr {$h0 - 0.4e-9 - 0.35 * $rdl}] [expr {$h0 + 0.3e-9 + 0.6 * $rcl + 0.5 * $rdl}]]
}

# the guess at (i, j) from the points already found, row by row: inside the table the plane through
# the three neighbours (off by 1 to 10 ps on the old tables); on the first row or column the line
# through the two before, else the one neighbour. Returns {guess step} or {} (the probe).
proc cons::guess {V i j} {
    foreach {n di dj} {a -1 0 b 0 -1 c -1 -1 a2 -2 0 b2 0 -2} {
        set k [list [expr {$i + $di}] [expr {$j + $dj}]]
        if {[dict exists $V $k]} { set $n [dict get $V $k] }
    }
    if {[info exists a] && [info exists b] && [info exists c]} {
        return [list [expr {$a + $b - $c}] [expr {4e-12 + 0.02 * (abs($a - $c) + abs($b - $c))}]]
    }
    foreach {n n2} {b b2 a a2} {
        if {[info exists $n] && [info exists $n2]} {
            set d [expr {[set $n] - [set $n2]}]
            return [list [expr {[set $n] + $d}] [expr {10e-12 + 0.15 * abs($d)}]]
        }
        if {[info exists $n]} { return [list [set $n] 10e-12] }
    }
    return {}
}

proc cons::run {S kind} {
    variable tmax; variable res
    dict with S {}
    set setup [string match setup* $kind]
    set qrise [expr {$kind in {setup_rise hold_fall}}]
    # D's level at the start (it sets Q at e0); the test edge leaves it (setup) or returns to it (hold)
    set d0 [expr {$kind in {setup_rise hold_fall} ? 0 : $vdd}]
    set lvl [expr {$qrise ? $vdd : 0}]
    set dir [expr {$qrise ? "rise" : "fall"}]
    bench::all_cl $bits [lindex $d2 $bench::cons_load_index]
    set hw [dict get $ext hw]
    set fe [expr {$bench::fast * 2.5}]
    for {set b 0} {$b < $bits} {incr b} { set V($b) {} }
    set h0 0
    foreach i {0 1 2 3} {
        foreach j {0 1 2 3} {
            set cs [lindex $ci $i]; set ds [lindex $ci $j]
            lassign [bench::ext $ext $cs] pr qr pf qf
            set rd [expr {2 * $hw * $ds}]
            lassign [cons::brackets $i $j $cs $ds $h0] sl sh hl hh
            if {$setup} { set olo $sl; set ohi $sh; set xref [expr {max($sh, 2e-9)}] } \
            else        { set olo $hl; set ohi $hh; set xref $hh }
            # the test edge, the same for every trial of the point: after the initialising pulse
            # (its window closed: `high`), D's initialising edge (hold) and the longest D lead
            set e0 [expr {0.2e-9 + $fe}]
            set wz [expr {$e0 + $fe + $bench::high + 0.1e-9}]
            set e1 [expr {$e0 + $bench::high + $fe + $pf + $qf + $pr + $bench::recover}]
            if {$setup} {
                # (the reference's lead, 2 ns or more, only where the reference runs)
                set e1 [expr {max($e1, $wz + ($j == 0 ? max($xref, $ohi) : $ohi) + $rd / 2)}]
            } else {
                # D's initialising edge (fast), once the initialising pulse's window has closed; the
                # test edge far enough after it
                set p1 $wz
                set e1 [expr {max($e1, $p1 + $fe + $rd / 2 + max($sh, -$hl + $rd / 2 + 0.01e-9))}]
            }
            # the fall before the test edge lasts as long as the index's edges (3 points: start,
            # 50 %, end): the chain recovers during it too (with a fast fall and the same flat low
            # the hold at 1.26 ns CLK came out 20-40 ps longer; with 3 points instead of the shape's
            # 20 it moved under 6 ps)
            set f0 [expr {$e1 - $pr - $bench::recover - $qf}]
            # one trial: bit offsets xs -> {ok d} per bit
            set trial {{xs} {
                upvar 1 setup setup ds ds d0 d0 vdd vdd shape shape bits bits pr pr qr qr dir dir \
                    lvl lvl rd rd cs cs e0 e0 e1 e1 f0 f0 p1 p1 fe fe qr qr
                set xmax [tcl::mathfunc::max {*}$xs]
                set ck [list [list rise $e0 $bench::fast 1] [list fall $f0 $cs 1] [list rise $e1 $cs 0]]
                if {$setup} {
                    set qc [expr {$e1 + $qr + $bench::high}]
                } else {
                    # CLK stays high until its window has closed (`high` after the edge ended: a fall
                    # inside the window would end it early and hide a late D edge; at slow the window
                    # lasts about 1.2 ns) and 0.5 ns after D's edge ended, then falls (fast); Q is
                    # checked 0.5 ns after the fall (a swing back under 50 % has decayed by then: 2 ns
                    # after it every hold moved under 2.5 ps; checked 0.5 ns after D's edge with CLK
                    # still high, the hold at 18.6 ps D came out up to 19 ps longer)
                    set fc [expr {$e1 + max($xmax + $rd / 2 + 0.5e-9, $qr + $bench::high)}]
                    lappend ck [list fall $fc $bench::fast 1]
                    set qc [expr {$fc + $fe + 0.5e-9}]
                }
                sp::pwl vck [stim::pwl $shape $vdd 0 $ck]
                set up [expr {$d0 ? "fall" : "rise"}]; set back [expr {$d0 ? "rise" : "fall"}]
                for {set b 0} {$b < $bits} {incr b} {
                    set x [lindex $xs $b]
                    if {$setup} { set dd [list [list $up [expr {$e1 - $x}] $ds 0]] } \
                    else        { set dd [list [list $up $p1 $bench::fast 1] [list $back [expr {$e1 + $x}] $ds 0]] }
                    sp::pwl vd$b [stim::pwl $shape $vdd $d0 $dd]
                }
                sp::tran [expr {$qc + 10e-12}] $::cons::tmax
                set out {}
                for {set b 0} {$b < $bits} {incr b} {
                    lassign [bench::qcheck $b $dir $lvl [expr {$e1 - $pr}] $qc $vdd] ok t
                    lappend out [list $ok [expr {$t > 0 ? $t - $e1 : -1}]]
                }
                return $out
            }}
            if {$j == 0} {
                # the reference of this CLK transition: D far from the edge (one per point moved no
                # entry by more than 3 ps at typ)
                set ref [apply $trial [lrepeat $bits $xref]]
                for {set b 0} {$b < $bits} {incr b} { lassign [lindex $ref $b] refok($b) dref($b) }
            }
            set xs {}
            for {set b 0} {$b < $bits} {incr b} {
                lassign [cons::guess $V($b) $i $j] p delta
                set x [coroutine srch$b search::run $olo $ohi $p $delta $res $setup [expr {1.1 * $dref($b)}]]
                set done($b) [expr {[lindex $x 0] eq "done"}]
                set r($b) $x
                lappend xs [expr {$done($b) ? [lindex $x 1] : $x}]
            }
            while {[lsearch [lmap b [lsort -integer [array names done]] {set done($b)}] 0] >= 0} {
                set v [apply $trial $xs]
                set nxs {}
                for {set b 0} {$b < $bits} {incr b} {
                    if {$done($b)} { lappend nxs [lindex $xs $b]; continue }
                    lassign [lindex $v $b] ok d
                    if {$ok && $d > 1.1 * $dref($b)} { set ok 0 }
                    set x [srch$b [list $ok $d]]
                    if {[lindex $x 0] eq "done"} { set done($b) 1; set r($b) $x; lappend nxs [lindex $x 1] } \
                    else { lappend nxs $x }
                }
                set xs $nxs
            }
            for {set b 0} {$b < $bits} {incr b} {
                set val [lindex $r($b) 1]
                set st [lrange $r($b) 2 end]
                dict set V($b) [list $i $j] $val
                if {$i == 0 && $j == 0 && !$setup} { set h0 [expr {max($h0, $val)}] }
                bench::res cons $b $i $j [list kind $kind value $val lo [dict get $st lo] ref $dref($b) \
                    refok $refok($b) npass [dict get $st npass] nfail [dict get $st nfail] \
                    trials [dict get $st trials] cslew $cs dslew $ds]
            }
            array unset done
        }
    }
}
