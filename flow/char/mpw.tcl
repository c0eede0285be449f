# Minimum pulse width, CLK high and low, per CLK transition (the constraint index), one session.
#  high: D = 0, a fast pulse sets Q = 0; D rises (fast) once its window has closed; after `recover`
#        of flat low a high pulse of nominal width w (50 % to 50 %, both edges of the index's shape):
#        Q must rise.
#  low:  D = 1, a fast pulse sets Q = 1; D falls (fast) while CLK is still high and its window has
#        closed; CLK falls (index shape), stays low for w and rises: Q must fall.
# Same criterion as setup/hold (bench::qcheck, until `high` after the edge that captures, CLK still
# high): its first 50 % crossing within 1.1 x the reference CLK->Q (long pulses), no second
# crossing, Q within 10 % of VDD of the rail at the check. A short low pulse leaves the delayed clock unrecovered,
# which first slows CLK->Q (up to 3x at slow) and only then stops the capture: a capture-only
# criterion would accept clocks on which the delay tables do not hold. CLK->Q is timed from the
# rising edge's 50 % crossing as the pin saw it (the edges of a narrow pulse superpose and move it).
# The search runs on the nominal width; the result is the width at 50 % that the pin saw in the
# last passing trial; a pulse that does not cross 50 % fails (it has no width at 50 %).
namespace eval mpw {
    # maximum integrator step of a trial (40 ps: every entry at typ within 9 ps of a 5 ps reference)
    variable tmax 40e-12
    variable res 3e-12
}

proc mpw::run {S} {
    variable tmax; variable res
    dict with S {}
    bench::all_cl $bits [lindex $d2 $bench::cons_load_index]
    set fe [expr {$bench::fast * 2.5}]
    set h [expr {$vdd / 2}]
    foreach kind {high low} {
        set V {}
        set prev {}
        foreach i {0 1 2 3} {
            set cs [lindex $ci $i]
            lassign [bench::ext $ext $cs] pr qr pf qf
            set rc [expr {$pr + $qr}]
            # pass end of the bracket (the reference): a pulse longer than any window / recovery
            set whi [expr {$kind eq "high" ? $rc + $bench::high + 0.3e-9 : $rc + $bench::recover + 1e-9}]
            set e0 [expr {0.2e-9 + $fe}]
            # D's initialising edge, after the first pulse's window has closed
            set pd [expr {$e0 + $fe + $bench::high}]
            # trial: nominal width w -> {ok d width-seen} per bit
            set trial {{w} {
                upvar 1 kind kind cs cs pr pr qr qr pf pf qf qf e0 e0 pd pd fe fe vdd vdd h h shape shape bits bits whi whi
                if {$kind eq "high"} {
                    # the initialising pulse falls fast; the test pulse after `recover` of flat low
                    set e1 [expr {$pd + $fe + 0.3e-9 + $pr}]
                    set e1 [expr {max($e1, $e0 + $bench::high + 2 * $fe + $bench::recover + $pr)}]
                    set ck [list [list rise $e0 $bench::fast 1] [list fall [expr {$e0 + $bench::high}] $bench::fast 1] \
                        [list rise $e1 $cs 0] [list fall [expr {$e1 + $w}] $cs 0]]
                    set up rise; set d0 0; set dir rise; set lvl $vdd
                    set from [expr {$e1 - $pr}]
                    set qc [expr {$e1 + $w + $qf + $bench::high}]
                } else {
                    # the initialising pulse stays high past D's edge, falls (index shape) w before e1
                    set f1 [expr {max($pd + $fe + 0.3e-9 + $pf, $e0 + $bench::high + $pf)}]
                    set e1 [expr {$f1 + $w}]
                    set ck [list [list rise $e0 $bench::fast 1] [list fall $f1 $cs 0] [list rise $e1 $cs 0]]
                    set up fall; set d0 $vdd; set dir fall; set lvl 0
                    set from [expr {$f1 - $pf}]
                    set qc [expr {max($e1, $f1) + $qr + $bench::high}]
                }
                sp::pwl vck [stim::pwl $shape $vdd 0 $ck]
                bench::all_d $bits [stim::pwl $shape $vdd $d0 [list [list $up $pd $bench::fast 1]]]
                sp::tran [expr {$qc + 10e-12}] $::mpw::tmax
                set f [format %.12g $from]
                set m [sp::meas [list ck "when v(ck)=$h rise=1 from=$f" \
                    wm [expr {$kind eq "high" ? "trig v(ck) val=$h rise=1 td=$f targ v(ck) val=$h fall=1 td=$f" \
                                               : "trig v(ck) val=$h fall=1 td=$f targ v(ck) val=$h rise=1 td=$f"}]]]
                set out {}
                for {set b 0} {$b < $bits} {incr b} {
                    set tck [dict get $m ck]
                    lassign [bench::qcheck $b $dir $lvl $from $qc $vdd] ok t
                    set ok [expr {$ok && $tck > 0 && [dict get $m wm] > 0}]
                    lappend out [list $ok [expr {$t > 0 && $tck > 0 ? $t - $tck : -1}] [dict get $m wm]]
                }
                return $out
            }}
            set ref [apply $trial $whi]
            # the guess: the previous transition's width, moved by half the change of the edge length
            set p {}; set delta {}
            if {$prev ne ""} {
                lassign $prev pw prc
                set p [expr {$pw + 0.5 * ($rc - $prc)}]
                set delta [expr {10e-12 + 0.2 * abs($rc - $prc)}]
            }
            for {set b 0} {$b < $bits} {incr b} {
                lassign [lindex $ref $b] refok($b) dref($b) wref($b)
                set x [coroutine srch$b search::run 0 $whi $p $delta $res 0 0]
                set done($b) [expr {[lindex $x 0] eq "done"}]
                set r($b) $x
                set cur($b) [expr {$done($b) ? $whi : $x}]
                set seen($b) $wref($b)
            }
            # one pulse per trial: the bits share CLK, so they share the trial's width; each bit keeps
            # its own bracket (a bit already done follows along)
            while {[lsearch [lmap b [lsort -integer [array names done]] {set done($b)}] 0] >= 0} {
                set w [tcl::mathfunc::min {*}[lmap b [lsort -integer [array names done]] {expr {$done($b) ? [expr {$whi}] : $cur($b)}}]]
                set v [apply $trial $w]
                for {set b 0} {$b < $bits} {incr b} {
                    lassign [lindex $v $b] ok d ws
                    if {$ok && $d > 1.1 * $dref($b)} { set ok 0 }
                    if {$ok} { dict set W$b [format %.6e $w] $ws }
                    if {$done($b) || $cur($b) != $w} continue
                    set x [srch$b [list $ok $d]]
                    if {[lindex $x 0] eq "done"} { set done($b) 1; set r($b) $x } else { set cur($b) $x }
                }
            }
            for {set b 0} {$b < $bits} {incr b} {
                set hi [lindex $r($b) 1]
                set st [lrange $r($b) 2 end]
                set k [format %.6e $hi]
                set width [expr {[info exists W$b] && [dict exists [set W$b] $k] ? [dict get [set W$b] $k] : ($hi == $whi ? $wref($b) : -1)}]
                bench::res mpw $b $i 0 [list kind $kind width $width nominal $hi lo [dict get $st lo] ref $dref($b) \
                    refok $refok($b) npass [dict get $st npass] nfail [dict get $st nfail] trials [dict get $st trials] cslew $cs]
                if {$b == 0} { set prev [list $hi $rc] }
                unset -nocomplain W$b
            }
            array unset done
        }
    }
}
