# The search for a constraint's pass/fail boundary, one coroutine per bit: it yields the offset of
# the next trial and is resumed with that trial's verdict {ok d} (d: the trial's CLK->Q, or -1
# when Q did not make its transition). Larger offsets pass (setup: D earlier; hold: D later; pulse
# width: longer). The result is the passing end of the last bracket (never an interpolated
# boundary), at most `res` above its failing end.
#  * Outer bracket [olo, ohi]: the search never leaves it; the caller fails the point when no trial
#    passed or none failed (npass, nfail: the bracket was not crossed).
#  * A guess p (from the neighbouring table points) starts with a trial at p + delta, then
#    p - delta, stepping outwards by doubling steps until one passes and one fails; without a guess
#    (the first point of a table) the outer bracket is bisected.
#  * secant: when both ends of the bracket captured and the failing end only by CLK->Q past the
#    limit (a setup too short pushes CLK->Q out smoothly), the next trial is where the push-out
#    crosses the limit, the one after it just across that one, then a halving (so the bracket at
#    least halves every three trials whatever the curve); elsewhere (hold: Q glitches back
#    abruptly) the bracket is halved.
namespace eval search {}

proc search::run {olo ohi p delta res secant dlimit} {
    set lo $olo; set hi $ohi; set dlo -1; set dhi -1
    set np 0; set nf 0; set n 0
    if {$p ne ""} {
        set x [expr {max($olo, min($ohi, $p + $delta))}]; set step $delta
        while {1} {
            lassign [yield $x] ok d; incr n
            if {$ok} { set hi $x; set dhi $d; incr np; break }
            set lo $x; set dlo $d; incr nf
            if {$x >= $ohi} break
            set step [expr {2 * $step}]
            set x [expr {min($ohi, $x + $step)}]
        }
        if {$np && !$nf} {
            set x [expr {max($olo, min($hi - $res, $p - $delta))}]; set step $delta
            while {1} {
                lassign [yield $x] ok d; incr n
                if {!$ok} { set lo $x; set dlo $d; incr nf; break }
                set hi $x; set dhi $d; incr np
                if {$x <= $olo} break
                set step [expr {2 * $step}]
                set x [expr {max($olo, $x - $step)}]
            }
        }
        if {!$np || !$nf} { return [list done $hi lo $lo npass $np nfail $nf trials $n] }
    }
    set last bisect
    while {$hi - $lo > $res} {
        set x [expr {($lo + $hi) / 2}]
        set smooth [expr {$secant && $dlo > $dlimit && $dhi > 0 && $dhi <= $dlimit}]
        if {$smooth && $last eq "secant"} {
            set x [expr {$last_ok ? $hi - 0.9 * $res : $lo + 0.9 * $res}]
            set last across
        } elseif {$smooth && $last ne "across"} {
            set x [expr {$lo + ($hi - $lo) * ($dlo - $dlimit) / ($dlo - $dhi)}]
            set last secant
        } else {
            set last bisect
        }
        set x [expr {min($hi - 0.05 * $res, max($lo + 0.05 * $res, $x))}]
        lassign [yield $x] ok d; incr n
        set last_ok $ok
        if {$ok} { set hi $x; set dhi $d; incr np } else { set lo $x; set dlo $d; incr nf }
    }
    return [list done $hi lo $lo npass $np nfail $nf trials $n]
}
