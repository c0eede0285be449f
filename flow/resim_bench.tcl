# The bench of flow/resim.tcl (sourced by it): buffer-driven pins, one ngspice run per experiment,
# drive calibration. Every time a measurement asks for is a PIN time (the 50 % crossing at the
# cell's pin); the calibration run of a drive says how far that lies behind the buffer input.
set drivers [sb::kit_subckts [file join $rd drivers.spice] {sg13g2_buf_1 sg13g2_buf_16}]
set nsim 0

# events {time level ...} (buffer-input times, 50 ps ramps) -> PWL
# events {time level ...} (buffer-input times) -> PWL whose edges are linear ramps of tin; edges
# closer than tin superpose (a narrow pulse becomes a triangle short of the rails)
proc pwl_of {init events {tin 50e-12}} {
    global vdd
    set steps {}; set prev $init; set bps {0}
    foreach {t l} $events {
        if {$l != $prev} { lappend steps [list $t [expr {$l - $prev}]]; lappend bps $t [expr {$t + $tin}] }
        set prev $l
    }
    set pts {}
    foreach t [lsort -real -unique $bps] {
        set v $init
        foreach s $steps { lassign $s t0 dv; set v [expr {$v + $dv * min(1.0, max(0.0, ($t - $t0) / $tin))}] }
        lappend pts [format %.8g $t] [format %.6g [expr {$v * $vdd}]]
    }
    return "pwl([join $pts { }])"
}
# one experiment. drives: dict net -> {drive init events} (drive: a calibration record, below;
# events at pin times); every q<k> loaded with cl; meas: .meas lines. Returns the .meas dict.
proc experiment {tag drives cl tstop step meas} {
    global corner netlist cellname pins drivers rd cache nsim nb
    set lines [sb::head "resim $tag" $corner [list $netlist] $drivers]
    dict for {net d} $drives {
        lassign $d drv init events
        set ev {}
        foreach {t l} $events { lappend ev [expr {$t - [dict get $drv d50_[expr {$l ? "rise" : "fall"}]]}] $l }
        if {[dict get $drv kind] eq "shape"} {
            lappend lines "V${net}r ${net}_b 0 [shape_pwl $init $events [dict get $drv slew_rise]]" "V${net}s ${net}_b $net 0"
        } elseif {[dict get $drv kind] eq "ramp"} {
            lappend lines "V${net}r ${net}_b 0 [pwl_of $init $ev [dict get $drv tin]]" "V${net}s ${net}_b $net 0"
        } else {
            lappend lines {*}[sb::driven_pin $net [pwl_of $init $ev [dict get $drv tin]] [dict get $drv cap] [dict get $drv kb]]
        }
    }
    lappend lines [sb::instance Xdut $netlist $cellname $pins]
    for {set k 0} {$k < $nb} {incr k} { lappend lines "Cload$k q$k 0 $cl" }
    lappend lines ".tran [format %g $step] [format %g $tstop] 0 [format %g $step]" {*}$meas
    incr nsim
    return [sb::run $rd $tag $lines $cache]
}
# the integrator's maximum step for a run whose sharpest edge is `fast` (s): an eighth of it,
# between 2 and 20 ps (20 ps moves CLK->Q by less than 0.5 ps on this bench; edges under 40 ps
# need the 2 ps)
proc stepfor {fast} { expr {min(20e-12, max(2e-12, $fast / 8.0))} }
# the Q transition to expect at a load (s), for the step only: 30 ps + 4 ns/pF
proc qedge {cl} { expr {30e-12 + 4e3 * $cl} }

# ---- measure lines ----
proc lv {frac} { global vdd; expr {$frac * $vdd} }
proc slew_meas {name node dir td} {
    global th_lo th_hi
    if {$dir eq "rise"} { return ".meas tran $name trig v($node) val=[lv $th_lo] rise=1 td=$td targ v($node) val=[lv $th_hi] rise=1 td=$td" }
    return ".meas tran $name trig v($node) val=[lv $th_hi] fall=1 td=$td targ v($node) val=[lv $th_lo] fall=1 td=$td"
}
proc delay_meas {name from fdir to tdir td} {
    global th_in th_out
    return ".meas tran $name trig v($from) val=[lv $th_in] $fdir=1 td=$td targ v($to) val=[lv $th_out] $tdir=1 td=$td"
}
proc when_meas {name node frac dir td} { return ".meas tran $name when v($node)=[lv $frac] $dir=1 td=$td" }
# a measured slew in Liberty terms (ns)
proc libslew {s} { global derate; expr {$s / $derate * 1e9} }

# ---- drives ----
# A drive record: dict kind buf, kb (kit buffer), cap (F on its output), and from its calibration
# run, per edge direction: slew (s, 20-80 %), d50 (buffer-input start -> pin 50 %), before (pin
# 2 % of the swing -> 50 %), after (50 % -> within 2 % of the final level).
# A fixed drive whose transition does not matter (10 fF on a buf_1; the stated shape at 50 ps),
# per pin, calibrated once.
proc fixed_drive {{n d}} {
    global fixedmemo
    if {$::A(drive) eq "shape"} { return [shape_drive 50e-12] }
    if {![info exists fixedmemo($n)]} { set fixedmemo($n) [calrun fixed_$n $n [list sg13g2_buf_1 10e-15] 0.1e-9] }
    return $fixedmemo($n)
}
# One calibration run of pin n (ck or d: every D alike) driven by spec {kb cap ?tin?}: it rises,
# then falls a slot w later (pin times); the other pins rest low on the fixed drive's buffer.
# Returns n's drive record.
proc calrun {tag n spec span} {
    global nb
    set w [expr {max(0.5e-9, 3.0 * $span)}]
    set t1 0.5e-9
    lassign $spec kb cap tin
    # a provisional record (d50 = 0: the events are buffer-input times here)
    set rec [dict create kind buf kb $kb cap $cap tin [expr {$tin eq "" ? 50e-12 : $tin}] d50_rise 0 d50_fall 0]
    set quiet [dict create kind buf kb sg13g2_buf_1 cap 10e-15 tin 50e-12 d50_rise 0 d50_fall 0]
    set ev [list $t1 1 [expr {$t1 + $w}] 0]
    set drives [dict create ck [list [expr {$n eq "ck" ? $rec : $quiet}] 0 [expr {$n eq "ck" ? $ev : {}}]]]
    for {set k 0} {$k < $nb} {incr k} { dict set drives d$k [list [expr {$n eq "d" ? $rec : $quiet}] 0 [expr {$n eq "d" ? $ev : {}}]] }
    set node [expr {$n eq "ck" ? "ck" : "d0"}]
    set m {}
    foreach {t l} $ev {
        set dir [expr {$l ? "rise" : "fall"}]
        set td [expr {$t - 0.01e-9}]
        lappend m [slew_meas slew_$dir $node $dir $td] [when_meas t50_$dir $node 0.5 $dir $td] \
            [when_meas t02_$dir $node [expr {$l ? 0.02 : 0.98}] $dir $td] [when_meas t98_$dir $node [expr {$l ? 0.98 : 0.02}] $dir $td]
    }
    set r [experiment cal_$tag $drives 10e-15 [expr {$t1 + 2 * $w}] [stepfor [expr {max(16e-12, $span / 0.6 / 4)}]] $m]
    foreach {t l} $ev {
        set dir [expr {$l ? "rise" : "fall"}]
        foreach x {slew t50 t02 t98} { if {[sb::get $r ${x}_$dir] eq ""} { wl::die "calibration $tag: no $x of $node $dir" } }
        set t50 [sb::get $r t50_$dir]
        dict set rec slew_$dir [sb::get $r slew_$dir]
        dict set rec d50_$dir [expr {$t50 - $t}]
        dict set rec before_$dir [expr {$t50 - [sb::get $r t02_$dir]}]
        dict set rec after_$dir [expr {[sb::get $r t98_$dir] - $t50}]
    }
    return $rec
}

# Drives for pin n (ck or d) with its dir edge at target (s): a capacitor tuned (secant, at most
# 8 runs) until that transition is within 2 % of target. Targets under 40 ps are driven by
# sg13g2_buf_16; when even buf_16 with no capacitor is slower, the nearest reachable point is
# taken. The other pin gets the fixed drive. Memoised per pin, direction and target.
proc calibrate {n dir target} {
    global calmemo
    set key $n,$dir,$target
    if {[info exists calmemo($key)]} { return $calmemo($key) }
    if {$::A(drive) eq "shape"} { return [set calmemo($key) [shape_drive $target]] }
    if {$::A(drive) eq "ramp"} {
        # diagnostic: ideal linear ramps (a characteriser's kind of stimulus), never the gate
        set tin [expr {$target / 0.6}]
        set rec [dict create kind ramp kb none cap 0 tin $tin]
        foreach d {rise fall} { dict set rec slew_$d $target; dict set rec d50_$d [expr {$tin / 2}]; dict set rec before_$d [expr {0.48 * $tin}]; dict set rec after_$d [expr {0.48 * $tin}] }
        return [set calmemo($key) $rec]
    }
    set kb [expr {$target < 40e-12 ? "sg13g2_buf_16" : "sg13g2_buf_1"}]
    # first guess: interpolated from this pin's earlier calibrations with the same buffer (the
    # slew grows about linearly with the capacitor), else proportional
    global calhist
    set c [expr {$kb eq "sg13g2_buf_1" ? max(1e-15, 20e-15 * $target / 100e-12) : 5e-15}]
    if {[info exists calhist($n,$kb,$dir)] && [llength $calhist($n,$kb,$dir)] >= 4} {
        set pts [lsort -real -index 1 [lmap {cc ss} $calhist($n,$kb,$dir) {list $cc $ss}]]
        set i [expr {max(0, min([llength $pts] - 2, [lsearch -bisect -real -index 1 $pts $target]))}]
        lassign [lindex $pts $i] c0 s0; lassign [lindex $pts [expr {$i + 1}]] c1 s1
        if {abs($s1 - $s0) > 1e-14} { set c [expr {max(1e-18, $c0 + ($target - $s0) * ($c1 - $c0) / ($s1 - $s0))}] }
    }
    set hist {}
    for {set it 0} {$it < 8} {incr it} {
        set spec [list $kb $c]
        set tag ${n}_${dir}_[format %.0f [expr {$target * 1e15}]]_$it
        set rec [calrun $tag $n $spec $target]
        set s [dict get $rec slew_$dir]
        lappend hist $c $s
        lappend calhist($n,$kb,$dir) $c $s
        if {abs($s / $target - 1) < 0.02} { return [set calmemo($key) $rec] }
        if {$c <= 1e-18 && $s > $target} {
            puts "INFO calibration of $n $dir: [format %.2f [expr {$target * 1e12}]] ps is sharper than $kb drives; nearest reachable [format %.2f [expr {$s * 1e12}]] ps"
            return [set calmemo($key) $rec]
        }
        if {[llength $hist] >= 4} {
            lassign [lrange $hist end-3 end] c0 s0 c1 s1
            set cn [expr {abs($s1 - $s0) > 1e-15 ? $c1 + ($target - $s1) * ($c1 - $c0) / ($s1 - $s0) : $c1 * $target / $s1}]
        } else {
            set cn [expr {$c * $target / $s}]
        }
        set c [expr {max($cn, 1e-18)}]
    }
    wl::die "calibration of $n $dir to $target did not converge: $hist"
}

# ---- the Liberty's stated edge shape (--drive shape, the gate) ----
# The Liberty's header states the waveform its entries hold for: a kit buffer's output into a
# capacitor at this corner, normalised (50 % at 0, 20-80 % transition 1), a number of points per
# edge, scaled in time to each index. This bench simulates that buffer itself (once per corner),
# samples each edge evenly in time between its 0.2 % and 99.5 % points, and drives the pins with
# the stated shape from a stiff source (overlapping edges superpose). Shapes matter at the large
# indices: the same 20-80 % transition from a buffer loaded for it (--drive buffer) moves a hold
# time by over 10 % at 1.26 ns (and an ideal ramp by over 10 % the other way).
proc edge_shape {} {
    global shape libtext vdd corner drivers rd cache
    if {[info exists shape]} { return $shape }
    set hdr [regsub -all {\s+} $libtext " "]
    if {![regexp {shape of a kit (sg13g2_\w+) output \(simulated at this corner into ([0-9.]+) fF load, normalised, ([0-9]+) points per edge\)} $hdr -> cellb cf npts]} {
        wl::die "$::A(lib) does not state the shape of its edges (the kit buffer, its load and points per edge)"
    }
    set drv [sb::kit_subckts [file join $rd shape_driver.spice] [list $cellb]]
    set lines [sb::head "resim edge shape" $corner {} $drv]
    lappend lines "Vin in 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)" "Xb bo in vdrv 0 $cellb" "Cb bo 0 ${cf}f" ".tran 1p 10n 0 1p"
    set m {}
    foreach d {rise fall} td {0.9e-9 4.9e-9} {
        foreach {nm frac} {a 0.002 20 0.2 50 0.5 80 0.8 b 0.995} {
            set lvl [expr {$d eq "rise" ? $frac : 1 - $frac}]
            lappend m ".meas tran ${d}_$nm when v(bo)=[expr {$lvl * $vdd}] $d=1 td=$td"
        }
    }
    set r [sb::run $rd shape_cross [concat $lines $m] $cache]
    set m {}
    foreach d {rise fall} {
        foreach x {a 20 50 80 b} { if {[sb::get $r ${d}_$x] eq ""} { wl::die "edge shape: no $x crossing of the $d" } }
        set ta [sb::get $r ${d}_a]; set tb [sb::get $r ${d}_b]
        for {set k 0} {$k < $npts} {incr k} {
            lappend m ".meas tran ${d}_v$k find v(bo) at=[format %.6g [expr {$ta + $k * ($tb - $ta) / ($npts - 1)}]]"
        }
    }
    set r2 [sb::run $rd shape_samples [concat $lines $m] $cache]
    set shape [dict create]
    foreach d {rise fall} {
        set ta [sb::get $r ${d}_a]; set tb [sb::get $r ${d}_b]
        set t50 [sb::get $r ${d}_50]; set s2080 [expr {[sb::get $r ${d}_80] - [sb::get $r ${d}_20]}]
        # points: normalised time, fraction of the edge done (0 first, 1 last, never falling back)
        set pts {}; set prev 0.0
        for {set k 0} {$k < $npts} {incr k} {
            set v [expr {[sb::get $r2 ${d}_v$k] / $vdd}]
            set f [expr {$k == 0 ? 0.0 : ($k == $npts - 1 ? 1.0 : min(1.0, max($prev, $d eq "rise" ? $v : 1 - $v)))}]
            lappend pts [expr {($ta + $k * ($tb - $ta) / ($npts - 1) - $t50) / $s2080}] $f
            set prev $f
        }
        dict set shape $d $pts
    }
    return $shape
}
# normalised time where the edge of dir reaches fraction f (linear between the points)
proc shape_time {dir f} {
    set pts [dict get [edge_shape] $dir]
    foreach {t0 f0} [lrange $pts 0 end-2] {t1 f1} [lrange $pts 2 end] {
        if {$t1 eq ""} break
        if {$f1 >= $f && $f1 > $f0} { return [expr {$t0 + ($f - $f0) / ($f1 - $f0) * ($t1 - $t0)}] }
    }
    return [lindex $pts end-1]
}
# the drive record of the stated shape at 20-80 % transition s: the pin time is the 50 % time
proc shape_drive {s} {
    set rec [dict create kind shape kb none cap 0 tin 0]
    foreach d {rise fall} {
        dict set rec slew_$d $s
        dict set rec d50_$d 0.0
        dict set rec before_$d [expr {-[shape_time $d 0.02] * $s}]
        dict set rec after_$d [expr {[shape_time $d 0.98] * $s}]
    }
    return $rec
}
# PWL of a pin from its initial level and events {50 %-time level ...}, each edge the stated shape
# at transition s; the edges' points are all breakpoints, the levels the superposition
proc shape_pwl {init events s} {
    global vdd
    set sh [edge_shape]
    set steps {}; set prev $init; set ts {0}
    foreach {t l} $events {
        if {$l == $prev} continue
        set d [expr {$l > $prev ? "rise" : "fall"}]
        lappend steps [list $t [expr {$l - $prev}] $d]
        foreach {x f} [dict get $sh $d] { lappend ts [expr {$t + $x * $s}] }
        set prev $l
    }
    set pts {}
    foreach t [lsort -real -unique [lmap x $ts {expr {max(0.0, $x)}}]] {
        set v $init
        foreach st $steps {
            lassign $st t0 dv d
            set v [expr {$v + $dv * [shape_frac $d [expr {($t - $t0) / $s}]]}]
        }
        lappend pts [format %.8g $t] [format %.6g [expr {$v * $vdd}]]
    }
    return "pwl([join $pts { }])"
}
# fraction of the edge done at normalised time x
proc shape_frac {dir x} {
    set pts [dict get [edge_shape] $dir]
    if {$x <= [lindex $pts 0]} { return 0.0 }
    if {$x >= [lindex $pts end-1]} { return 1.0 }
    foreach {t0 f0} [lrange $pts 0 end-2] {t1 f1} [lrange $pts 2 end] {
        if {$t1 ne "" && $x <= $t1} { return [expr {$f0 + ($x - $t0) / ($t1 - $t0) * ($f1 - $f0)}] }
    }
    return 1.0
}
