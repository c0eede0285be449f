# The bench of flow/resim.tcl (sourced by it): pins driven from stiff sources with the edge shape
# the Liberty states, one ngspice run per experiment. Every time a measurement asks for is a PIN
# time (the edge's 50 % crossing).
set nsim 0

# one experiment. drives: dict net -> {drive init events} (drive: a record of `drive`, below;
# events {50 %-time level ...}); every q<k> loaded with cl; meas: .meas lines. Returns the .meas
# dict.
proc experiment {tag drives cl tstop step meas} {
    global corner netlist cellname pins rd cache nsim nb
    set lines [sb::head "resim $tag" $corner [list $netlist] {}]
    dict for {net d} $drives {
        lassign $d drv init events
        lappend lines "V${net}r ${net}_b 0 [shape_pwl $init $events [dict get $drv slew_rise]]" "V${net}s ${net}_b $net 0"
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
# a measured slew in Liberty terms (ns)
proc libslew {s} { global derate; expr {$s / $derate * 1e9} }

# ---- the Liberty's stated edge shape ----
# The Liberty's header states the waveform its entries hold for: a kit buffer's output into a
# capacitor at this corner, normalised (50 % at 0, 20-80 % transition 1), a number of points per
# edge, scaled in time to each index. This bench simulates that buffer itself (once per corner),
# samples each edge evenly in time between its 0.2 % and 99.5 % points, and drives the pins with
# the stated shape from a stiff source (overlapping edges superpose). Shapes matter at the large
# indices: the same 20-80 % transition from a kit buffer loaded for it moved a hold time by over
# 10 % at 1.26 ns, an ideal ramp by over 10 % the other way (README).
proc edge_shape {} {
    global shape libtext vdd corner rd cache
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
# The drive of a pin at 20-80 % transition s (memoised): dict slew_<dir> (s), before_<dir> (2 % of
# the swing -> 50 %) and after_<dir> (50 % -> within 2 % of the final level), rise and fall.
proc drive {s} {
    global drivememo
    if {[info exists drivememo($s)]} { return $drivememo($s) }
    set rec {}
    foreach d {rise fall} {
        dict set rec slew_$d $s
        dict set rec before_$d [expr {-[shape_time $d 0.02] * $s}]
        dict set rec after_$d [expr {[shape_time $d 0.98] * $s}]
    }
    return [set drivememo($s) $rec]
}
# a drive whose transition does not matter (D in the CLK->Q runs, CLK in the D runs, leakage)
proc fixed_drive {} { return [drive 50e-12] }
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
