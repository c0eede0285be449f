# Driver-shaped pin waveforms, computed in Tcl and handed to ngspice as one PWL list per pin.
# The shape (flow/char/shape.tcl measures it once per corner) is the normalised output edge of a
# kit buffer: points {tau level} with tau = (t - t50) / t2080 and level 0..1 of the swing, for a
# rising and a falling edge. An edge of 20-80 % transition s at 50 % time t50 has its points at
# t50 + tau*s. A pin is the sum of its edges' steps (each 0 before its first point, 1 after its
# last, linear between points): overlapping edges of a narrow pulse superpose as a driver's would.
# An edge flagged coarse (it only sets a state; nothing is measured on it or right after it) has
# 3 points (start, 50 %, end) instead of the shape's: every PWL point is an integrator breakpoint.
namespace eval stim {
    # closest two points of one edge (s) in the delay runs above the smallest load: at the fastest
    # index (18.6 ps) the shape's 20 points lie 2.8 ps apart, and every point is a breakpoint that
    # costs the integrator about five steps, while Q's edge there lasts tens of ps (CLK->Q moved
    # under 0.1 ps). Points closer than this to the last one kept are dropped (the first, the last
    # and every point of slower edges stay). Everywhere else every point stays: the D pin charge
    # at 18.6 ps moved 0.9 %, and a hold at 18.6 ps CLK and D 6 ps, with thinned edges.
    variable minsp 5e-12
}

# pre / post extents (per unit transition) of the rising and falling shape, and the largest
proc stim::extents {shape} {
    set r [dict get $shape rise_t]; set f [dict get $shape fall_t]
    set e [dict create pr [expr {-[lindex $r 0]}] qr [lindex $r end] pf [expr {-[lindex $f 0]}] qf [lindex $f end]]
    dict set e hw [tcl::mathfunc::max {*}[dict values $e]]
    return $e
}

# the {tau level} points of one edge: dir rise|fall, coarse 0|1
proc stim::points {shape dir coarse} {
    set ts [dict get $shape ${dir}_t]; set vs [dict get $shape ${dir}_v]
    if {$coarse} { return [list [lindex $ts 0] 0.0 0.0 0.5 [lindex $ts end] 1.0] }
    set out {}
    foreach t $ts v $vs { lappend out $t $v }
    return $out
}

# fraction done of an edge (absolute times/levels list) at time t
proc stim::frac {pts t} {
    if {$t <= [lindex $pts 0]} { return 0.0 }
    if {$t >= [lindex $pts end-1]} { return 1.0 }
    foreach {t0 v0} $pts {
        if {[info exists pt] && $t <= $t0} {
            return [expr {$pv + ($v0 - $pv) * ($t - $pt) / ($t0 - $pt)}]
        }
        set pt $t0; set pv $v0
    }
    return 1.0
}

# PWL list of a pin: start level v0 (0 or vdd), edges {dir t50 slew coarse} in any order; thin:
# drop points closer than minsp (see above)
proc stim::pwl {shape vdd v0 edges {thin 0}} {
    set sp [expr {$thin ? $stim::minsp : 0}]
    set ed {}
    set times {}
    foreach e $edges {
        lassign $e dir t50 slew coarse
        set abs {}
        set pts [stim::points $shape $dir $coarse]
        set tend [expr {$t50 + [lindex $pts end-1] * $slew}]
        foreach {tau lv} $pts {
            set t [expr {$t50 + $tau * $slew}]
            if {[llength $abs] && $t < $tend && ($t - [lindex $abs end-1] < $sp || $tend - $t < $sp)} continue
            lappend abs $t $lv
            lappend times [format %.15g [expr {round($t * 1e16) / 1e16}]]
        }
        lappend ed [list [expr {$dir eq "rise" ? $vdd : -$vdd}] $abs]
    }
    set out [list 0 [format %.6g $v0]]
    set last 0.0
    foreach t [lsort -real -unique $times] {
        if {$t <= $last + 1e-16} continue
        set v $v0
        foreach x $ed { lassign $x amp abs; set v [expr {$v + $amp * [stim::frac $abs $t]}] }
        lappend out $t [format %.6g $v]
        set last $t
    }
    return $out
}
