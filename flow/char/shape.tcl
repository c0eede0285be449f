# The driver waveform every CLK and D edge of the characterisation has (measured once per corner,
# first session of a corner): a kit sg13g2_buf_1 (kit schematic netlist, same corner) driven by a
# 50 ps ramp into drv_cap; its rising and falling output are sampled at `npts` points evenly spaced
# in time between the 0.2 % and 99.5 % crossings, each normalised to its 50 % time and 20-80 %
# transition (first level 0, last 1, monotonic). The normalised shape hardly depends on the
# capacitor (20 fF to 150 fF: taus within 0.02). 20 points: linear interpolation between them is
# off the buffer's curve by less than 0.5 % of VDD (worst in the knee of the tail).
namespace eval shape {
    variable driver sg13g2_buf_1
    variable drv_cap 60e-15
    variable drv_in_ramp 50e-12
    variable npts 20
}

# the driver's subcircuit from the kit's schematic netlist into file (the whole kit netlist is not
# included: it would also define cells our netlists might name)
proc shape::driver_file {file} {
    variable driver
    set kit [file join [wl::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set out {}; set keep 0
    foreach l [split [wl::readfile $kit] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} { set keep [string equal $n $driver] }
        if {$keep} { lappend out $l }
        if {$keep && [regexp -nocase {^\.ends} $l]} { set keep 0 }
    }
    if {![llength $out]} { wl::die "shape: no $driver in $kit" }
    wl::writefile $file "[join $out \n]\n"
    return $file
}

# the deck: the buffer rises at 1 ns and falls at 3 ns (each output edge settled well before the
# next: the 99.5 % point comes within 0.3 ns at every corner)
proc shape::deck {dir models vdd temp} {
    variable drv_cap; variable drv_in_ramp; variable driver
    set drv [shape::driver_file [file join $dir driver.spice]]
    set r1 [expr {1e-9 + $drv_in_ramp}]
    set t [list "* driver waveform: kit $driver into [format %g [expr {$drv_cap * 1e15}]] fF" \
        ".include $drv" ".lib cornerMOSlv.lib $models" ".temp $temp" "VDDB vddb 0 $vdd" \
        "VBI bi 0 pwl(0 0 1e-9 0 [format %g $r1] $vdd 3e-9 $vdd [format %g [expr {3e-9 + $drv_in_ramp}]] 0)" \
        "XBUF bo bi vddb 0 $driver" "CBUF bo 0 [format %g $drv_cap]" ".end"]
    set f [file join $dir shape.sp]
    wl::writefile $f "[join $t \n]\n"
    return $f
}

# run in an open sp session on shape::deck: returns the shape dict
# {rise_t rise_v fall_t fall_v rise_2080 fall_2080}
proc shape::measure {vdd} {
    variable npts
    sp::cmd "tran 1p 5e-9"
    set shape {}
    foreach {d e a b} {rise rise 0.002 0.995 fall fall 0.998 0.005} {
        set specs {}
        foreach {nm lv} [list 20 0.2 50 0.5 80 0.8 a $a b $b] {
            if {$d eq "fall" && $nm in {20 80}} { set lv [expr {1 - $lv}] }
            lappend specs b$nm "when v(bo)=[format %.6g [expr {$lv * $vdd}]] $e=1"
        }
        set m [sp::meas $specs]
        dict for {k v} $m { if {$v == -1} { wl::die "shape: $d edge: $k not measured" } }
        set s2080 [expr {$d eq "rise" ? [dict get $m b80] - [dict get $m b20] : [dict get $m b80] - [dict get $m b20]}]
        dict set shape ${d}_2080 $s2080
        set specs {}
        set ts {}
        for {set j 0} {$j < $npts} {incr j} {
            set bt [expr {[dict get $m ba] + $j * ([dict get $m bb] - [dict get $m ba]) / ($npts - 1)}]
            lappend specs bv$j "find v(bo) at=[format %.12g $bt]"
            lappend ts [expr {($bt - [dict get $m b50]) / $s2080}]
        }
        set v [sp::meas $specs]
        set vs {0.0}
        for {set j 1} {$j < $npts - 1} {incr j} {
            set x [dict get $v bv$j]
            set x [expr {$d eq "rise" ? $x / $vdd : 1 - $x / $vdd}]
            lappend vs [expr {min(1.0, max($x, [lindex $vs end]))}]
        }
        lappend vs 1.0
        dict set shape ${d}_t $ts
        dict set shape ${d}_v $vs
    }
    return $shape
}
