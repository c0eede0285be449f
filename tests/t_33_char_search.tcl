# The characteriser's boundary search (flow/char/search.tcl) on synthetic trials, deterministic:
# the result is the passing end of a final bracket at most `res` wide whose failing end failed,
# inside the outer bracket, from no guess, a close guess, a guess far off on either side; with the
# push-out secant on a smooth curve and plain halving on an abrupt one; a boundary outside the
# outer bracket ends with no pass or no fail (the driver fails such a point). The result is the
# passing end, not the failing one: with the two swapped the check fails (a planted swap).
source [file join [file dirname [info script]] lib.tcl]
source [file join $wl::root flow char search.tcl]

# trial at x for boundary b: pass when x >= b; smooth: CLK->Q 1 + 0.1 exp(-(x - b) / 50 ps) (limit 1.1)
proc trial {x b smooth} {
    set d [expr {$smooth ? 1.0 + 0.1 * exp(-($x - $b) / 50e-12) : ($x >= $b ? 1.0 : -1)}]
    return [list [expr {$x >= $b}] $d]
}
proc find {b olo ohi p delta smooth} {
    set tried {}
    set x [coroutine s search::run $olo $ohi $p $delta 3e-12 $smooth 1.1]
    while {[lindex $x 0] ne "done"} {
        if {$x < $olo || $x > $ohi} { return [list error "trial $x outside the outer bracket"] }
        lappend tried $x
        set x [s [trial $x $b $smooth]]
    }
    return [list done [lindex $x 1] {*}[lrange $x 2 end] tried $tried]
}
proc judge {name b r {swap 0}} {
    set hi [lindex $r 1]; set lo [dict get [lrange $r 2 end] lo]
    if {$swap} { lassign [list $lo $hi] hi lo }
    set ok [expr {[lindex $r 0] eq "done" && $hi >= $b && $lo < $b && $hi - $lo <= 3e-12 + 1e-18 && [dict get [lrange $r 2 end] npass] > 0 && [dict get [lrange $r 2 end] nfail] > 0}]
    return [list $ok [format "boundary %.2f ps: result %.2f ps, failing end %.2f ps, %d trials" [expr {$b * 1e12}] [expr {$hi * 1e12}] [expr {$lo * 1e12}] [dict get [lrange $r 2 end] trials]]]
}
foreach {name b p delta smooth} {
    probe_abrupt 123.4e-12 {} {} 0
    probe_smooth 123.4e-12 {} {} 1
    close_abrupt 123.4e-12 118e-12 10e-12 0
    close_smooth 123.4e-12 131e-12 10e-12 1
    far_low_abrupt 123.4e-12 -250e-12 10e-12 0
    far_high_abrupt 123.4e-12 420e-12 10e-12 0
    far_low_smooth -301e-12 100e-12 10e-12 1
    on_guess_abrupt 123.4e-12 123.4e-12 4e-12 0
} {
    set r [find $b -0.5e-9 0.5e-9 $p $delta $smooth]
    lassign [judge $name $b $r] ok detail
    t::check search_$name $ok $detail
}
# the secant takes fewer trials than halving on the same smooth curve from the same guess
set rs [find 123.4e-12 -0.5e-9 0.5e-9 131e-12 10e-12 1]
set rh [coroutine s2 search::run -0.5e-9 0.5e-9 131e-12 10e-12 3e-12 0 1.1]
set n 0; set x $rh
while {[lindex $x 0] ne "done"} { incr n; set x [s2 [trial $x 123.4e-12 1]] }
t::check search_secant_fewer [expr {[dict get [lrange $rs 2 end] trials] < $n}] "secant [dict get [lrange $rs 2 end] trials] trials, halving $n"
# boundary outside the outer bracket: no pass (above) or no fail (below)
set r [find 0.7e-9 -0.5e-9 0.5e-9 0.1e-9 10e-12 0]
t::check search_above_bracket [expr {[dict get [lrange $r 2 end] npass] == 0}] "npass [dict get [lrange $r 2 end] npass], nfail [dict get [lrange $r 2 end] nfail]"
set r [find -0.7e-9 -0.5e-9 0.5e-9 0.1e-9 10e-12 0]
t::check search_below_bracket [expr {[dict get [lrange $r 2 end] nfail] == 0}] "npass [dict get [lrange $r 2 end] npass], nfail [dict get [lrange $r 2 end] nfail]"
set r [find 0.7e-9 -0.5e-9 0.5e-9 {} {} 0]
t::check search_probe_above_bracket [expr {[dict get [lrange $r 2 end] npass] == 0}] "npass [dict get [lrange $r 2 end] npass], nfail [dict get [lrange $r 2 end] nfail]"
# planted: the judge given the failing end as the result must say so
set r [find 123.4e-12 -0.5e-9 0.5e-9 118e-12 10e-12 0]
lassign [judge x 123.4e-12 $r 1] ok detail
t::check search_judge_catches_swap [expr {!$ok}] "failing end taken for the result: $detail"
exit 0
