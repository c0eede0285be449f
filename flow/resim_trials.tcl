# Setup/hold and minimum pulse width of flow/resim.tcl (sourced by resim_measure.tcl): a band
# test at every index point re-simulated. With v the Liberty's entry and tol its tolerance
# (max(10 %, 10 ps)), the measured constraint lies within v +- tol exactly when a trial at
# v + tol passes and one at v - tol fails (pass/fail is monotonic in the offset here); one more
# trial bisects the band, so the measured value (the passing end, the pessimistic side) is known
# to tol for the rise/fall ordering checks. Every bit carries its own offsets in
# the same transients. Pass: Q reaches the captured value with CLK->Q at most 1.1 x its
# reference (data far from the edge, same bench), does not cross half VDD again, and stays
# within 10 % of VDD of it to the end.
proc tol_of {v} { expr {max(0.10 * abs($v), 10e-12)} }

# pass of each bit in a trial's results r against the references (tcq per bit)
proc cpass {r qdirs refs} {
    global vdd nb
    set out {}
    for {set b 0} {$b < $nb} {incr b} {
        set t [sb::get $r tcq$b]; set qe [sb::get $r qend$b]
        set ok [expr {$t ne "" && $qe ne "" && [sb::get $r qback$b] eq ""}]
        if {$ok && [lindex $refs $b] ne ""} { set ok [expr {$t <= 1.1 * [lindex $refs $b]}] }
        if {$ok} {
            set ok [expr {[lindex $qdirs $b] eq "rise" ? $qe > 0.9 * $vdd && [sb::get $r qmin$b] > 0.9 * $vdd \
                                                      : $qe < 0.1 * $vdd && [sb::get $r qmax$b] < 0.1 * $vdd}]
        }
        lappend out $ok
    }
    return $out
}
# Q measures of bit b from the edge (td) on; observation window tq..tstop
proc qmeas {b qdir td tq tstop} {
    return [list [delay_meas tcq$b ck rise q$b $qdir $td] ".meas tran qend$b find v(q$b) at=[expr {$tstop - 0.05e-9}]" \
        ".meas tran qmax$b max v(q$b) from=$tq to=$tstop" ".meas tran qmin$b min v(q$b) from=$tq to=$tstop" \
        ".meas tran qback$b when v(q$b)=[lv 0.5] cross=2 td=$td"]
}

# A band test: trial is a command prefix called with {tag nominal-offsets-per-bit} returning
# {results realised-offsets-per-bit passes-per-bit}; vals: the entries per bit (s). The realised
# offset (pin 50 % to pin 50 %) is what counts: a trial at target t is conclusive when it passes
# with at most t + 1 ps or fails with at least t - 1 ps (pass/fail is monotonic in the offset);
# otherwise the nominal offset is corrected (secant on nominal -> realised, at most 6 trials a
# side): edges that overlap (a narrow pulse) are realised shorter than nominal. Returns per bit
# a dict lib tol pass_at_plus fail_at_minus x_plus x_minus (realised) value (the realised offset
# of the passing end of the final bracket, "" when the band test failed) resolution.
proc band {trial tagp vals} {
    global nb
    set tols [lmap v $vals {tol_of $v}]
    set eps 1e-12
    foreach side {plus minus} sg {1 -1} {
        set tgt [lmap v $vals t $tols {expr {$v + $sg * $t}}]
        set nom $tgt
        set hist [lrepeat [llength $vals] {}]
        set done [lrepeat [llength $vals] 0]
        for {set try 0} {$try < 6} {incr try} {
            lassign [{*}$trial ${tagp}_$side[expr {$try ? "_$try" : ""}] $nom] - xr ps
            set nnom {}; set nhist {}; set ndone {}
            foreach t $tgt n $nom x $xr p $ps h $hist d $done {
                if {$d ne "0"} { lappend nnom $n; lappend nhist $h; lappend ndone $d; continue }
                if {$x eq ""} {
                    # no pulse at the pin (it never crossed 50 %): a failure at width 0, and the
                    # nominal width must grow (double the step each time)
                    if {!$p && $t <= $eps} { lappend ndone [list 0 0.0 $n]; lappend nnom $n; lappend nhist $h; continue }
                    lappend h $n none
                    set k [expr {[llength $h] / 2}]
                    lappend ndone 0; lappend nnom [expr {$n + abs($t) * (1 << ($k - 1))}]; lappend nhist $h; continue
                }
                lappend h $n $x
                if {($p && $x <= $t + $eps) || (!$p && $x >= $t - $eps)} {
                    lappend ndone [list $p $x $n]; lappend nnom $n; lappend nhist $h; continue
                }
                # secant between the last two trials that realised an offset; a bench that no
                # longer moves (an offset clamped by the schedule) gives up: inconclusive
                set real [lmap {a b} $h {expr {$b eq "none" ? [continue] : [list $a $b]}}]
                if {[llength $real] >= 2} {
                    lassign [lindex $real end-1] n0 x0; lassign [lindex $real end] n1 x1
                    if {abs($x1 - $x0) < 1e-13} { lappend ndone stuck; lappend nnom $n; lappend nhist $h; continue }
                    set n [expr {$n1 + ($t - $x1) * ($n1 - $n0) / ($x1 - $x0)}]
                } else {
                    set n [expr {$n + ($t - $x)}]
                }
                lappend ndone 0; lappend nnom $n; lappend nhist $h
            }
            set nom $nnom; set hist $nhist; set done $ndone
            if {[lsearch -exact $done 0] < 0} break
        }
        set res($side) [lmap d $done {expr {[llength $d] == 3 ? $d : 0}}]
    }
    # bits whose both ends are conclusive and in the band: one bisection step inside it
    set lo {}; set hi {}; set good {}
    foreach a $res(plus) b $res(minus) {
        set g [expr {$a ne "0" && $b ne "0" && [lindex $a 0] && ![lindex $b 0]}]
        lappend good $g
        lappend hi [expr {$g ? [lrange $a 1 2] : ""}]; lappend lo [expr {$g ? [lrange $b 1 2] : ""}]
    }
    foreach step {0} {
        if {![tcl::mathop::+ {*}$good]} break
        set mids [lmap l $lo h $hi g $good a $res(plus) {expr {$g ? ([lindex $l 1] + [lindex $h 1]) / 2 : [lindex $a 2]}}]
        lassign [{*}$trial ${tagp}_in$step $mids] - xr ps
        set nlo {}; set nhi {}
        foreach l $lo h $hi m $mids x $xr p $ps g $good {
            if {$g && $p && $x ne ""} { set h [list $x $m] } elseif {$g && !$p} { set l [list [expr {$x eq "" ? 0.0 : $x}] $m] }
            lappend nlo $l; lappend nhi $h
        }
        set lo $nlo; set hi $nhi
    }
    return [lmap v $vals t $tols a $res(plus) b $res(minus) g $good l $lo h $hi {
        dict create lib $v tol $t conclusive [expr {$a ne "0" && $b ne "0"}] \
            pass_at_plus [expr {$a ne "0" && [lindex $a 0]}] fail_at_minus [expr {$b ne "0" && ![lindex $b 0]}] \
            x_plus [expr {$a ne "0" ? [lindex $a 1] : ""}] x_minus [expr {$b ne "0" ? [lindex $b 1] : ""}] \
            value [expr {$g ? [lindex $h 0] : ""}] resolution [expr {$g ? [lindex $h 0] - [lindex $l 0] : ""}]
    }]
}

# ---- 3. setup and hold ----
set cons {}
foreach kind {setup hold} {
    dict set cons $kind [lmap b $bits {timing_group [lindex $b 0] ${kind}_rising}]
    foreach tg [dict get $cons $kind] b $bits { if {$tg eq ""} { wl::die "no ${kind}_rising arc on [lindex $b 0] in $A(lib)" } }
}
set ctab0 [table_of [lindex [dict get $cons setup] 0] rise_constraint]
if {[dict get $ctab0 vars] ne {related_pin_transition constrained_pin_transition}} {
    wl::die "constraint template variables [dict get $ctab0 vars]: related_pin_transition, constrained_pin_transition expected"
}
lassign [common_index [concat {*}[lmap kind {setup hold} {
    concat {*}[lmap tg [dict get $cons $kind] {list [table_of $tg rise_constraint] [table_of $tg fall_constraint]}]}]] "setup/hold"] ci1 ci2

# the schedule of the trials at one point (pin times): r0 stores the first value; D may move
# from t_old on (after r0's window) and has settled 2.5 ns before r1 starts (a D edge that ends
# closer to the edge moves a hold time: 1.26 ns D at typ, 30 ps more); r1 is the tested edge
# after exactly the Liberty's CLK-low time (between the edges' 2 % points); xfar: the setup of a
# D change at t_old
proc cschedule {ck dd} {
    global low_min
    set r0 [expr {[dict get $ck before_rise] + 0.3e-9}]
    set told [expr {$r0 + [dict get $ck after_rise] + 1.5e-9 + max([dict get $dd before_rise], [dict get $dd before_fall])}]
    set dafter [expr {max([dict get $dd after_rise], [dict get $dd after_fall])}]
    # the earliest hold offset tried: D's 50 % crossing this long before the edge (clamped there)
    set xlow [expr {-(max([dict get $dd before_rise], [dict get $dd before_fall]) + 0.5e-9)}]
    set r1 [expr {max($told + $dafter + 0.2e-9 - $xlow, $told + $dafter + 2.5e-9 + [dict get $ck before_rise], \
        $r0 + [dict get $ck after_rise] + 1.8e-9 + [dict get $ck before_fall] + [dict get $ck after_fall] + $low_min + [dict get $ck before_rise])}]
    set f0 [expr {$r1 - [dict get $ck before_rise] - $low_min - [dict get $ck after_fall]}]
    return [dict create r0 $r0 f0 $f0 r1 $r1 told $told xfar [expr {$r1 - $told}] dafter $dafter xlow $xlow]
}
# One trial of kind (setup|hold) and D direction dir at point (i, j): xs per bit (s, pin terms;
# "far": the reference). Returns {results realised-offsets passes}.
proc ctrial {pt kind dir refs tag xs} {
    global nb c_con th_in
    lassign $pt ck dd sch
    dict with sch {}
    set new [expr {$dir eq "rise" ? 1 : 0}]; set old [expr {1 - $new}]
    set qdir [expr {$kind eq "setup" ? ($new ? "rise" : "fall") : ($new ? "fall" : "rise")}]
    set drives [dict create ck [list $ck 0 [list $r0 1 $f0 0 $r1 1]]]
    set td [expr {$r1 - [dict get $ck before_rise] - 0.05e-9}]
    set xmax 0.0
    set m [list ".meas tran tck when v(ck)=[lv $th_in] rise=1 td=$td"]
    set xr {}
    for {set b 0} {$b < $nb} {incr b} {
        set x [lindex $xs $b]
        if {$kind eq "setup"} {
            # old value stored at r0, D moves to the new value x before r1
            set x [expr {$x eq "far" ? $xfar : min($x, $xfar)}]
            dict set drives d$b [list $dd $old [list [expr {$r1 - $x}] $new]]
            lappend m ".meas tran tdp$b when v(d$b)=[lv $th_in] [expr {$new ? "rise" : "fall"}]=1 td=[expr {$r1 - $x - [dict get $dd before_$dir] - 0.05e-9}]"
        } else {
            # new value stored at r0, the old one captured at r1, D moves back x after r1
            set ev [list $told $old]
            if {$x ne "far"} {
                set x [expr {max($x, $xlow)}]
                lappend ev [expr {$r1 + $x}] $new
                set xmax [expr {max($xmax, $x)}]
                lappend m ".meas tran tdp$b when v(d$b)=[lv $th_in] [expr {$new ? "rise" : "fall"}]=1 td=[expr {$r1 + $x - [dict get $dd before_$dir] - 0.05e-9}]"
            }
            dict set drives d$b [list $dd $new $ev]
        }
    }
    set tq [expr {$r1 + max([dict get $ck after_rise] + 0.8e-9 + 2 * [qedge $c_con], $xmax + $dafter + 0.3e-9)}]
    set tstop [expr {$tq + 0.8e-9}]
    for {set b 0} {$b < $nb} {incr b} { lappend m {*}[qmeas $b $qdir $td $tq $tstop] }
    set step [expr {min(20e-12, max(10e-12, min([dict get $ck slew_rise], [dict get $dd slew_$dir], [qedge $c_con]) / 4))}]
    set r [experiment $tag $drives $c_con $tstop $step $m]
    set tck [sb::get $r tck]
    for {set b 0} {$b < $nb} {incr b} {
        set tdp [sb::get $r tdp$b]
        lappend xr [expr {$tck eq "" || $tdp eq "" ? "" : ($kind eq "setup" ? $tck - $tdp : $tdp - $tck)}]
    }
    return [list $r $xr [cpass $r [lrepeat $nb $qdir] $refs]]
}
set conpts {}
foreach p [points2 [llength $ci1] [llength $ci2]] {
    lassign $p i j
    set sc [expr {[lindex $ci1 $i] * 1e-9}]; set sd [expr {[lindex $ci2 $j] * 1e-9}]
    set ck [drive $sc]
    set pt [dict create i $i j $j]
    foreach dir {rise fall} {
        set dd [drive $sd]
        set sch [cschedule $ck $dd]
        foreach kind {setup hold} {
            set tag ${kind}_${dir}_${i}_$j
            lassign [ctrial [list $ck $dd $sch] $kind $dir {} ${tag}_ref [lrepeat $nb far]] r - ok
            set refs {}
            for {set b 0} {$b < $nb} {incr b} {
                if {![lindex $ok $b]} { wl::die "$tag: the reference trial (data far from the edge) does not capture on bit $b" }
                lappend refs [sb::get $r tcq$b]
            }
            set vals [lmap tg [dict get $cons $kind] {expr {[lindex [dict get [table_of $tg ${dir}_constraint] values] $i $j] * 1e-9}}]
            set res [band [list ctrial [list $ck $dd $sch] $kind $dir $refs] $tag $vals]
            dict set pt ${kind}_$dir [lmap x $res rf $refs {dict set x ref_clkq $rf}]
            dict set pt clk_slew_ns [libslew [dict get $ck slew_rise]]
            dict set pt d_slew_${dir}_ns [libslew [dict get $dd slew_$dir]]
        }
    }
    lappend conpts $pt
}
dict set M constraint $conpts
puts "measured setup/hold at [llength $conpts] points"

# ---- 4. minimum pulse width of CLK, high and low ----
set mpwg ""
foreach tg [lp::groups [pin_group $ckpin] timing] { if {[lp::attr $tg timing_type] eq "min_pulse_width"} { set mpwg $tg } }
# One pulse-width trial: a pulse of width w (pin 50 % to 50 %) captures 1 (A), a second one
# later captures 0 (B); the Liberty's single width must hold for both. High: each test edge is a
# high pulse of width w after a full low phase. Low: each test edge follows a low phase of width w
# after a full high phase. D moves only while the window is closed. ref: per bit {A B} CLK->Q of
# full pulses. Returns {results {realised-width} {pass}} (pass: every bit, both captures).
proc ptrial {kind ck ref tag ws} {
    global nb low_min vdd c_con
    set w [lindex $ws 0]
    set dd [fixed_drive]
    set ar [dict get $ck after_rise]; set af [dict get $ck after_fall]
    set br [dict get $ck before_rise]; set bf [dict get $ck before_fall]
    set r0 [expr {$br + 0.3e-9}]
    set hi [expr {$ar + 1.8e-9}]
    if {$kind eq "high"} {
        set f0 [expr {$r0 + $hi}]
        set tdr [expr {$f0 + $af + 0.2e-9}]
        set ra [expr {$f0 + $af + $low_min + $br}]
        set tdf [expr {max($ra + $w, $ra + $hi) + $af + 0.2e-9}]
        set rb [expr {max($tdf + [dict get $dd after_fall] + 0.3e-9, $ra + $w + $af + $low_min) + $br}]
        set ev [list $r0 1 $f0 0 $ra 1 [expr {$ra + $w}] 0 $rb 1 [expr {$rb + $w}] 0]
        set tend [expr {$rb + max($w, 0) + $af}]
        set twm {}
        foreach n {a b} r [list $ra $rb] {
            set td [expr {$r - $br - 0.05e-9}]
            lappend twm ".meas tran tw$n trig v(ck) val=[lv 0.5] rise=1 td=$td targ v(ck) val=[lv 0.5] fall=1 td=$td"
        }
    } else {
        set tdr [expr {$r0 + $hi}]
        set fa [expr {$tdr + [dict get $dd after_rise] + 0.5e-9}]
        set ra [expr {$fa + $w}]
        set tdf [expr {$ra + $hi}]
        set fb [expr {$tdf + [dict get $dd after_fall] + 0.5e-9}]
        set rb [expr {$fb + $w}]
        set ev [list $r0 1 $fa 0 $ra 1 $fb 0 $rb 1]
        set tend [expr {$rb + $ar}]
        set twm {}
        foreach n {a b} f [list $fa $fb] {
            set td [expr {$f - $bf - 0.05e-9}]
            lappend twm ".meas tran tw$n trig v(ck) val=[lv 0.5] fall=1 td=$td targ v(ck) val=[lv 0.5] rise=1 td=$td"
        }
    }
    set tstop [expr {$tend + 1.2e-9 + 2 * [qedge $c_con]}]
    set m $twm
    set drives [dict create ck [list $ck 0 $ev]]
    set tqa [expr {$tdf - [dict get $dd before_fall] - 0.05e-9}]
    for {set b 0} {$b < $nb} {incr b} {
        dict set drives d$b [list $dd 0 [list $tdr 1 $tdf 0]]
        lappend m [delay_meas tcqa$b ck rise q$b rise [expr {$ra - $br - 0.05e-9}]] ".meas tran qa$b find v(q$b) at=$tqa" \
            [delay_meas tcqb$b ck rise q$b fall [expr {$rb - $br - 0.05e-9}]] ".meas tran qend$b find v(q$b) at=[expr {$tstop - 0.05e-9}]"
    }
    set step [expr {min(20e-12, max(10e-12, min([dict get $ck slew_rise], [dict get $ck slew_fall], [qedge $c_con]) / 4))}]
    set r [experiment $tag $drives $c_con $tstop $step $m]
    set ok 1
    for {set b 0} {$b < $nb} {incr b} {
        lassign [expr {$ref eq "" ? {{} {}} : [lindex $ref $b]}] refa refb
        set ta [sb::get $r tcqa$b]; set tb [sb::get $r tcqb$b]
        set qa [sb::get $r qa$b]; set qe [sb::get $r qend$b]
        if {$ta eq "" || $tb eq "" || $qa eq "" || $qe eq "" || $qa < 0.9 * $vdd || $qe > 0.1 * $vdd} { set ok 0; continue }
        if {$refa ne "" && ($ta > 1.1 * $refa || $tb > 1.1 * $refb)} { set ok 0 }
    }
    set twa [sb::get $r twa]; set twb [sb::get $r twb]
    if {$twa eq "" || $twb eq ""} { return [list $r [list {}] [list 0]] }
    return [list $r [list [expr {max($twa, $twb)}]] [list $ok]]
}
set mpwpts {}
if {$mpwg ne ""} {
    foreach kind {high low} tab {rise_constraint fall_constraint} dir {rise fall} {
        set t [table_of $mpwg $tab]
        if {$t eq ""} continue
        if {[llength [dict get $t vars]] && [lindex [dict get $t vars] 0] ni {related_pin_transition constrained_pin_transition}} {
            wl::die "min_pulse_width template variable [lindex [dict get $t vars] 0] not known"
        }
        foreach k [points1 [llength [dict get $t idx1]]] {
            set ck [drive [expr {[lindex [dict get $t idx1] $k] * 1e-9}]]
            set wref [expr {$kind eq "high" ? [dict get $ck after_rise] + 1.8e-9 : $low_min + [dict get $ck after_fall] + [dict get $ck before_rise]}]
            set tag mpw_${kind}_$k
            lassign [ptrial $kind $ck "" ${tag}_ref [list $wref]] r - ok
            if {![lindex $ok 0]} { wl::die "$tag: the reference trial (a full pulse) does not capture" }
            set refs {}
            for {set b 0} {$b < $nb} {incr b} { lappend refs [list [sb::get $r tcqa$b] [sb::get $r tcqb$b]] }
            set v [expr {[lindex [dict get $t values] 0 $k] * 1e-9}]
            set res [lindex [band [list ptrial $kind $ck $refs] $tag [list $v]] 0]
            lappend mpwpts [dict merge $res [dict create kind $kind k $k clk_slew_ns [libslew [dict get $ck slew_$dir]] ref_clkq $refs]]
        }
    }
}
dict set M min_pulse_width $mpwpts
puts "measured min pulse widths at [llength $mpwpts] points"
