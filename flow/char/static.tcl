# D pin charge per state and leakage per state, one session each.
namespace eval static {}

# maximum step of a charge-integral run at transition s: the D and CLK edges carry the charge
# (10 % of the transition, between 7 and 20 ps: at 20 ps the D pin charge at 0.1 ns came out 1 % off)
proc static::qstep {s} { return [expr {min(20e-12, max(7e-12, 0.1 * $s))}] }

# D pin charge per state: one run per delay index_1 (CLK and D at that transition), smallest load.
# Edge c0 sets Q = 0 (D = 0); in its high phase, once the window has closed (`high` after the
# edge), a D pulse rise/fall [CLK high, Q = 0]; CLK falls; a D pulse [CLK low, Q = 0]; D rises;
# edge c1 captures Q = 1; a D pulse fall/rise in its high phase [CLK high, Q = 1]; CLK falls; a D
# pulse fall/rise [CLK low, Q = 1]. Each D edge's window runs from its start to the start of the
# next edge of D or CLK (0.3 ns after it ended). Q is checked before c1 (0) and at the end (1).
proc static::dcap {S} {
    dict with S {}
    bench::all_cl $bits [lindex $d2 0]
    set fe [expr {$bench::fast * 2.5}]
    set i 0
    foreach sc $d1 {
        lassign [bench::ext $ext $sc] cpr cqr cpf cqf
        set hz [expr {max($bench::high, $cqr)}]
        set c0 [expr {0.2e-9 + $fe}]
        set a1r [expr {$c0 + $hz}];             set p1r [expr {$a1r + $cpr}]
        set a1f [expr {$p1r + $cqr + 0.3e-9}];  set p1f [expr {$a1f + $cpf}]
        set g0a [expr {$p1f + $cqf + 0.3e-9}];  set g0  [expr {$g0a + $cpf}]
        set a2r [expr {$g0 + $cqf + 0.3e-9}];   set p2r [expr {$a2r + $cpr}]
        set a2f [expr {$p2r + $cqr + 0.3e-9}];  set p2f [expr {$a2f + $cpf}]
        set a3r [expr {$p2f + $cqf + 0.3e-9}];  set p3r [expr {$a3r + $cpr}]
        set c1a [expr {$p3r + $cqr + $bench::recover}]; set c1 [expr {$c1a + $cpr}]
        set a4f [expr {$c1 + $hz}];             set p4f [expr {$a4f + $cpf}]
        set a4r [expr {$p4f + $cqf + 0.3e-9}];  set p4r [expr {$a4r + $cpr}]
        set g1a [expr {$p4r + $cqr + 0.3e-9}];  set g1  [expr {$g1a + $cpf}]
        set a5f [expr {$g1 + $cqf + 0.3e-9}];   set p5f [expr {$a5f + $cpf}]
        set a5r [expr {$p5f + $cqf + 0.3e-9}];  set p5r [expr {$a5r + $cpr}]
        set tstop [expr {$p5r + $cqr + 0.3e-9}]
        sp::pwl vck [stim::pwl $shape $vdd 0 [list [list rise $c0 $bench::fast 1] [list fall $g0 $sc 0] \
            [list rise $c1 $sc 0] [list fall $g1 $sc 0]]]
        set dd {}
        foreach t [list $p1r $p2r $p3r $p4r $p5r] { lappend dd [list rise $t $sc 0] }
        foreach t [list $p1f $p2f $p4f $p5f] { lappend dd [list fall $t $sc 0] }
        bench::all_d $bits [stim::pwl $shape $vdd 0 $dd]
        sp::tran $tstop [static::qstep $sc]
        for {set b 0} {$b < $bits} {incr b} {
            set specs {}
            foreach {v from to} [list dh0r $a1r $a1f dh0f $a1f $g0a dl0r $a2r $a2f dl0f $a2f $a3r \
                dh1f $a4f $a4r dh1r $a4r $g1a dl1f $a5f $a5r dl1r $a5r $tstop] {
                lappend specs $v "integ i(vd$b) from=[format %.12g $from] to=[format %.12g $to]"
            }
            # Q at the end is read 50 ps before the stop time: a `find at` on the very last point can miss
            lappend specs qa "find v(q$b) at=[format %.12g $c1a]" qb "find v(q$b) at=[format %.12g [expr {$tstop - 0.05e-9}]]"
            set m [sp::meas $specs]
            bench::res dcap $b $i 0 [list rise_ck1_q0 [dict get $m dh0r] fall_ck1_q0 [dict get $m dh0f] \
                rise_ck0_q0 [dict get $m dl0r] fall_ck0_q0 [dict get $m dl0f] fall_ck1_q1 [dict get $m dh1f] \
                rise_ck1_q1 [dict get $m dh1r] fall_ck0_q1 [dict get $m dl1f] rise_ck0_q1 [dict get $m dl1r] \
                q_before [dict get $m qa] q_after [dict get $m qb] slew $sc]
        }
        incr i
    }
}

# Leakage of the 8 static states (CLK, D, Q): one run; edges and D changes set each state, which is
# then held 30 us (the footer's virtual ground settles in about 20 us after the clock stops); the
# leakage is the mean supply current over the last 5 us of the hold, checked against the 5 us
# before. Gear integration with a large maximum step: the trapezoidal rule rings on the long flat
# stretches. Linear 0.1 ns edges (the states, not the edges, are measured).
proc static::leak {S} {
    dict with S {}
    bench::all_cl $bits [lindex $d2 0]
    set rc 0.1e-9
    set hold 30e-6
    # {event CLK D Q} after each step
    set seq {
        {ckup 1 0 0} {dup 1 1 0} {ckdn 0 1 0} {ddn 0 0 0}
        {dup_ckup 1 1 1} {ddn 1 0 1} {ckdn 0 0 1} {dup 0 1 1}
    }
    set ck {0 0}; set d {0 0}
    set tt 1e-9
    set marks {}
    foreach s $seq {
        lassign $s ev c dd q
        set from [expr {$c ? 0 : $vdd}]; set to [expr {$c ? $vdd : 0}]
        set dfrom [expr {$dd ? 0 : $vdd}]; set dto [expr {$dd ? $vdd : 0}]
        switch $ev {
            dup_ckup {
                # D up first, CLK rises 2 ns later: captures Q = 1
                lappend d $tt $dfrom [expr {$tt + $rc}] $dto
                set tt [expr {$tt + 2e-9}]
                lappend ck $tt $from [expr {$tt + $rc}] $to
            }
            ckup - ckdn { lappend ck $tt $from [expr {$tt + $rc}] $to }
            default     { lappend d $tt $dfrom [expr {$tt + $rc}] $dto }
        }
        set te [expr {$tt + $hold}]
        lappend marks [list $c $dd $q $te]
        set tt $te
    }
    sp::pwl vck [lmap x $ck {format %.12g $x}]
    bench::all_d $bits [lmap x $d {format %.12g $x}]
    sp::cmd "option method=gear"
    sp::cmd "destroy all"
    sp::cmd [format {tran 1e-9 %.12g 0 2e-6} [expr {$tt + 1e-9}]]
    set n 0
    foreach mk $marks {
        lassign $mk c dd q te
        set specs [list la [format {avg i(vddc) from=%.12g to=%.12g} [expr {$te - 5e-6}] $te] \
            lb [format {avg i(vddc) from=%.12g to=%.12g} [expr {$te - 10e-6}] [expr {$te - 5e-6}]]]
        for {set b 0} {$b < $bits} {incr b} { lappend specs lq$b [format {find v(q%d) at=%.12g} $b $te] }
        set m [sp::meas $specs]
        set kv [list clk $c d $dd q $q i_last [dict get $m la] i_prev [dict get $m lb]]
        for {set b 0} {$b < $bits} {incr b} { lappend kv q_v$b [dict get $m lq$b] }
        bench::res leak 0 $n 0 $kv
        incr n
    }
    sp::cmd "option method=trap"
}
