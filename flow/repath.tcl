# Register -> mux -> register hold test on ngspice (the survivor memory's path): register R1 (the
# cell's extracted netlist) -> kit sg13g2_mux4_1 (A0 selected: S0 S1 low, A1-A3 low) -> register
# R2 (the same cell). Each Q is loaded by four mux4 A0 inputs (R1's: the path mux and three more).
# One ideal clock source per register through identical kit sg13g2_buf_1 with identical capacitors
# (tuned at typ, as flow/compare.tcl does, to the --slew rising 20-80 % at the CLK pins; the same
# capacitors at every corner); R2's source is R1's delayed by the skew, so skew 0 is exactly one
# clock. R1's D: a seeded random sequence (most cycles change), set mid-cycle through a kit buffer.
# Every cycle R2's Q must equal what R1 captured one edge earlier; one wrong capture is a fail.
# --margin: the largest extra delay of R2's clock (10 ps steps, a count of steps between
# --lo_steps and --hi_steps, assumed monotonic) that still passes, by a multi-way bisection (each
# round simulates up to `nproc` skews side by side); writes <run_dir>/repath.json.
# Written apart from the characteriser (flow/char/).
#   tclsh flow/repath.tcl [--cell C | --kit] [--corner typ|slow|fast] [--skew_ps N] [--margin]
#         [--min_margin_ps M] [--netlist N] [--cycles 32] [--seed 1] [--run_dir D] [--cache C]
# Exit 0 pass, 1 fail (a wrong capture at --skew_ps, or margin under --min_margin_ps), 2 usage/kit.
source [file join [file dirname [info script]] lib spicebench.tcl]
source [file join [file dirname [info script]] lib extraction.tcl]
package require cmdline
package require json
package require json::write

set opts {
    {cell.arg wl_etl2_1 "register cell of the library (cell.tcl with an ff dict)"}
    {kit "the kit register sg13g2_dfrbpq_1 instead (recipe-extracted from the kit GDS, RESET_B high)"}
    {corner.arg typ "typ, slow or fast"}
    {netlist.arg "" "register netlist (default: wl::view <cell> pex; for --kit, extracted here)"}
    {skew_ps.arg 0 "extra delay of R2's clock, ps (a multiple of 10, may be negative)"}
    {margin "search the hold margin"}
    {lo_steps.arg -60 "margin search: lower bound, 10 ps steps"}
    {hi_steps.arg 100 "margin search: upper bound, 10 ps steps"}
    {min_margin_ps.arg "" "with --margin: fail when the margin is under this"}
    {cycles.arg 32 "clock cycles"}
    {seed.arg 1 "seed of the data sequence"}
    {period_ns.arg 4 "clock period, ns"}
    {slew.arg 0.097 "CLK and D rising slew at the pins at typ (20-80 %), ns"}
    {step.arg 20 "transient print step, ps, the maximum step 7 % under it (20: delays within 1 ps of 5, 3x faster)"}
    {run_dir.arg "" "run folder (default build/repath/<cell>/<corner>)"}
    {cache.arg "" "cached ngspice logs (default build/repath/cache)"}
    {_one.arg "" "internal: simulate one skew (steps) with --_caps and write its result"}
    {_caps.arg "" "internal: the calibrated CLK and D capacitors"}
}
set usage "tclsh flow/repath.tcl \[--cell C | --kit\] \[--corner typ\] \[--skew_ps N | --margin\] \[options\]"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
if {[llength $argv]} { wl::die "unexpected arguments: $argv\n$usage" }
foreach k {skew_ps lo_steps hi_steps cycles seed} {
    if {![string is integer -strict $A($k)]} { wl::die "--$k must be an integer, not '$A($k)'" }
}
if {$A(min_margin_ps) ne "" && ![string is double -strict $A(min_margin_ps)]} { wl::die "--min_margin_ps must be a number" }
if {$A(skew_ps) % 10} { wl::die "--skew_ps must be a multiple of 10 ps" }
if {$A(cycles) < 4 || $A(lo_steps) >= $A(hi_steps)} { wl::die "need --cycles >= 4 and --lo_steps < --hi_steps" }
set corner $A(corner)
set vdd [dict get [wl::corner $corner] vdd]
set period [expr {$A(period_ns) * 1e-9}]
set kitcell sg13g2_dfrbpq_1

# --- the register: name, netlist, pins (port -> net, one set per instance) ---
if {$A(kit)} {
    set cellname $kitcell
    set pinmap {CLK CLK D D Q Q}
    set extra {RESET_B vdut}
} else {
    set cellname $A(cell)
    set pinmap [sb::reg_pins $cellname]
    set extra {}
}
set rd [expr {$A(run_dir) eq "" ? [wl::rundir repath $cellname $corner] : [file normalize $A(run_dir)]}]
file mkdir $rd
set cache [expr {$A(cache) eq "" ? [wl::rundir repath cache] : [file normalize $A(cache)]}]
if {$A(netlist) ne ""} {
    set netlist [file normalize $A(netlist)]
} elseif {$A(kit)} {
    set netlist [file join $rd kitext $kitcell.pex.spice]
    if {$A(_one) eq ""} {
        set kitgds [file join [wl::kit] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
        if {[catch {wl::extract_gds $kitgds $kitcell [file join $rd kitext]} r]} { wl::die $r }
    }
} else {
    set netlist [wl::view $cellname pex]
}
if {![file exists $netlist]} { wl::die "no netlist $netlist (run make lib)" }
proc pins {ck d q} {
    global pinmap extra
    return [dict create [dict get $pinmap CLK] $ck [dict get $pinmap D] $d [dict get $pinmap Q] $q VDD vdut VSS 0 {*}$extra]
}
set drivers [file join $rd drivers.spice]

# --- the data: level of R1's D for each cycle (Park-Miller generator; a change with p = 3/4) ---
proc sequence {n seed} {
    set x [expr {($seed % 2147483646) + 1}]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {(16807 * $x) % 2147483647}]
        if {$k == 0} { lappend out [expr {$x % 2}] } else { lappend out [expr {$x % 4 ? 1 - [lindex $out end] : [lindex $out end]}] }
    }
    return $out
}
set seq [sequence $A(cycles) $A(seed)]
proc edge {k} { global period; expr {1e-9 + $period / 2 + $k * $period} }   ;# R1's source rises
proc first_change {from to} {
    global seq
    for {set k 1} {$k < [llength $seq]} {incr k} {
        if {[lindex $seq $k-1] == $from && [lindex $seq $k] == $to} { return $k }
    }
    wl::die "the sequence of seed $::A(seed) has no $from -> $to change: choose another seed"
}
set krise [first_change 0 1]; set kfall [first_change 1 0]
set changes 0
for {set k 1} {$k < $A(cycles)} {incr k} { if {[lindex $seq $k] != [lindex $seq $k-1]} { incr changes } }

# --- the deck: skew s (s), capacitors on the CLK and D buffer outputs, a pattern, measures ---
proc deck {title cname s cck cd pat meas} {
    global period netlist cellname drivers A
    set vdd [dict get [wl::corner $cname] vdd]
    set lines [sb::head $title $cname [list $netlist] $drivers]
    foreach {i td} [list 1 [edge 0] 2 [expr {[edge 0] + $s}]] {
        lappend lines {*}[sb::driven_pin ck$i "pulse(0 $vdd [format %.6g $td] 50p 50p [format %.6g [expr {$period / 2 - 50e-12}]] [format %.6g $period])" $cck]
    }
    set times {}
    for {set k 0} {$k < [llength $pat]} {incr k} { lappend times [expr {[edge $k] - $period / 2}] }
    lappend lines {*}[sb::driven_pin d1 [sb::pwl $times $pat $vdd 50e-12] $cd]
    lappend lines [sb::instance XR1 $netlist $cellname [pins ck1 d1 q1]] \
        [sb::instance XR2 $netlist $cellname [pins ck2 d2 q2]] \
        "Xm0 d2 q1 0 0 0 0 0 vdrv 0 sg13g2_mux4_1"
    foreach i {1 2 3} { lappend lines "Xm$i m$i q1 0 0 0 0 0 vdrv 0 sg13g2_mux4_1" }
    foreach i {0 1 2 3} { lappend lines "Xl$i l$i q2 0 0 0 0 0 vdrv 0 sg13g2_mux4_1" }
    set tstop [expr {[edge [llength $pat]] - $period / 4 + max(0, $s)}]
    # the maximum step 7 % under the print step: equal, ngspice often stops with "Timestep too
    # small" at a source breakpoint (sb::run then retries the whole run with this)
    lappend lines [format ".tran %g %.6g 0 %g" [expr {$A(step) * 1e-12}] $tstop [expr {$A(step) * 0.93e-12}]] {*}$meas
    return $lines
}

# Tune the CLK and D capacitors (the same on both clock buffers) at typ, skew 0, a short pattern,
# so the rising slews at ck1 and d1 hit --slew (sb::tune_caps, as compare.tcl). Returns {cck cd}.
proc calibrate {} {
    global A
    set r [sb::tune_caps {ck 20e-15 d 20e-15} [expr {$A(slew) * 1e-9}] 6 cal_run "repath calibration"]
    return [list [lindex [dict get $r ck] 0] [lindex [dict get $r d] 0]]
}
proc cal_run {it caps} {
    global cache rd
    set typvdd [dict get [wl::corner typ] vdd]
    set m [list [sb::meas_slew ck ck1 rise 1 $typvdd [edge 2]] [sb::meas_slew d d1 rise 1 $typvdd [expr {[edge 2] - 2.5e-9}]]]
    set lines [deck "repath calibration" typ 0 [dict get $caps ck] [dict get $caps d] {0 1 0 1 0 1} $m]
    set r [sb::run [wl::rundir_abs $rd cal] cal$it $lines $cache]
    return [dict create ck [sb::get $r ck] d [sb::get $r d]]
}

# --- one skew (steps of 10 ps): its deck, run and verdict; returns a dict ---
proc simulate {steps cck cd} {
    global A vdd period seq corner cache rd krise kfall
    set s [expr {$steps * 10e-12}]
    set T $period
    set m {}
    for {set k 0} {$k < [llength $seq]} {incr k} {
        lappend m ".meas tran q1_$k find v(q1) at=[format %.6g [expr {[edge $k] + 0.7 * $T}]]" \
                  ".meas tran q2_$k find v(q2) at=[format %.6g [expr {[edge $k] + $s + 0.7 * $T}]]"
    }
    foreach i {1 2} { lappend m [sb::meas_slew ck${i}r ck$i rise 1 $vdd [edge 2]] [sb::meas_slew ck${i}f ck$i fall 1 $vdd [edge 2]] }
    foreach {dir k} [list rise $krise fall $kfall] {
        set td [expr {[edge $k] - $T / 4}]
        lappend m [sb::meas_delay tcq_$dir ck1 rise q1 $dir $vdd $td] [sb::meas_delay mux_$dir q1 $dir d2 $dir $vdd $td]
    }
    set tag [format s%+05d $steps]
    set dir [wl::rundir_abs $rd sims $tag]
    set r [sb::run $dir $tag [deck "repath $corner skew $steps x 10 ps" $corner $s $cck $cd $seq $m] $cache]
    # level of a sample: 0 or 1 when clean (within 20 % of a rail), X otherwise
    set lvl {{v} {expr {$v eq "" ? "X" : $v < 0.2 * $::vdd ? 0 : $v > 0.8 * $::vdd ? 1 : "X"}}}
    set wrong {}; set r1wrong {}
    for {set k 0} {$k < [llength $seq]} {incr k} {
        set q1 [apply $lvl [sb::get $r q1_$k]]
        if {$q1 ne [lindex $seq $k]} { lappend r1wrong $k }
        # R2's edge k captures what R1 captured at edge k-1 (an unclean sample is always wrong)
        set q2 [apply $lvl [sb::get $r q2_$k]]
        set want [apply $lvl [sb::get $r q1_[expr {$k - 1}]]]
        if {$k > 0 && ($q2 eq "X" || $q2 ne $want)} { lappend wrong $k }
    }
    set out [dict create skew_ps [expr {$steps * 10}] pass [expr {![llength $wrong] && ![llength $r1wrong]}] \
        wrong_cycles $wrong r1_wrong_cycles $r1wrong]
    foreach k {ck1r ck1f ck2r ck2f tcq_rise tcq_fall mux_rise mux_fall} {
        set v [sb::get $r $k]
        dict set out ${k}_ps [expr {$v eq "" ? "null" : $v * 1e12}]
    }
    return $out
}
proc jres {r} {
    json::write object {*}[dict map {k v} $r {
        expr {[string match *cycles $k] ? [json::write array {*}$v] : $k eq "pass" ? ($v ? "true" : "false") : $v}
    }]
}

# --- internal: one skew in a process of its own (the parent runs several side by side) ---
if {$A(_one) ne ""} {
    set r [simulate $A(_one) {*}$A(_caps)]
    wl::writefile [file join $rd sims [format s%+05d $A(_one)] result.json] [jres $r]\n
    exit 0
}

set t0 [clock milliseconds]
sb::kit_subckts $drivers {sg13g2_buf_1 sg13g2_mux4_1}
set caps [calibrate]
# simulate a list of skews (steps) side by side; results into res(steps)
array set res {}
proc run_skews {list} {
    global A caps res rd argv0
    set jobs {}
    foreach n $list {
        if {[info exists res($n)]} continue
        set cmd [list [info nameofexecutable] $argv0 --corner $A(corner) --run_dir $rd --cache $::cache \
            --netlist $::netlist --cycles $A(cycles) --seed $A(seed) --period_ns $A(period_ns) \
            --step $A(step) --_one $n --_caps $caps]
        if {$A(kit)} { lappend cmd --kit } else { lappend cmd --cell $A(cell) }
        lappend jobs [list [format s%+05d $n] $cmd]
    }
    if {![llength $jobs]} return
    foreach {tag code} [wl::parallel $jobs [wl::rundir_abs $rd jobs]] {
        set f [file join $rd sims $tag result.json]
        if {$code != 0 || ![file exists $f]} { wl::die "repath: the $tag run failed (exit $code): $rd/jobs/$tag.log" }
        set res([scan $tag s%d]) [json::json2dict [wl::readfile $f]]
    }
}
proc passes {n} { return [dict get $::res($n) pass] }
proc f1 {v} { expr {[string is double -strict $v] ? [format %.1f $v] : "?"} }   ;# a figure, ? when not measured
set skew_steps [expr {$A(skew_ps) / 10}]
set name repath
set who "$cellname $corner"

if {!$A(margin)} {
    run_skews [list $skew_steps]
    set r $res($skew_steps)
    set ok [passes $skew_steps]
    set detail [format "%s skew %+d ps: %d wrong captures in %d cycles (%d data changes)" $who $A(skew_ps) \
        [llength [dict get $r wrong_cycles]] $A(cycles) $changes]
    if {[llength [dict get $r wrong_cycles]]} { append detail " at cycles [join [dict get $r wrong_cycles] ,]" }
    if {[llength [dict get $r r1_wrong_cycles]]} { append detail "; R1 itself captured D wrongly at cycles [join [dict get $r r1_wrong_cycles] ,]" }
    wl::verdict $name $ok [format "%s; CLK->Q of R1 %s/%s ps, mux %s/%s ps (rise/fall)" $detail \
        {*}[lmap k {tcq_rise tcq_fall mux_rise mux_fall} {f1 [dict get $r ${k}_ps]}]]
    exit [expr {$ok ? 0 : 1}]
}

# --- margin: multi-way bisection on steps. The first round: lo, hi, --skew_ps and points denser
# near zero skew, where a register's hold margin is expected (a margin within 5 steps of zero is
# then found in two rounds, one anywhere else in three); each later round spreads up to `nproc`
# skews evenly between the largest passing and the smallest failing one. ---
set np [exec nproc]
set lo $A(lo_steps); set hi $A(hi_steps)
proc spread {a b n} {   ;# up to n integers strictly between a and b, evenly spread
    set out {}
    if {$b - $a - 1 <= $n} {
        for {set i [expr {$a + 1}]} {$i < $b} {incr i} { lappend out $i }
    } else {
        for {set i 1} {$i <= $n} {incr i} { lappend out [expr {$a + round($i * double($b - $a) / ($n + 1))}] }
    }
    return [lsort -integer -unique $out]
}
set first [list $lo $hi $skew_steps]
foreach n {0 5 -5 15 -20 40 -40 70 10 -10 25 -30 55 85 -50 30} {
    if {[llength [lsort -unique $first]] >= $np} break
    lappend first $n
}
set first [lmap n [lsort -integer -unique $first] {expr {$n >= $lo && $n <= $hi ? $n : [continue]}}]
if {[llength $first] < $np} { lappend first {*}[spread $lo $hi [expr {$np - [llength $first]}]] }
run_skews [lsort -integer -unique $first]
set rounds 1
set bound ""
if {![passes $lo]} {
    set bound below; set margin [expr {$lo - 1}]
} elseif {[passes $hi]} {
    set bound above; set margin $hi
} else {
    while 1 {
        set a $lo; set b $hi
        foreach n [lsort -integer [array names res]] { if {[passes $n]} { set a [expr {max($a, $n)}] } }
        foreach n [lsort -integer -decreasing [array names res]] { if {![passes $n] && $n > $a} { set b $n } }
        if {$b - $a <= 1} break
        run_skews [spread $a $b $np]
        incr rounds
    }
    set margin $a
}
set ns [lsort -integer [array names res]]
set mono 1
foreach n $ns { foreach m $ns { if {$n < $m && ![passes $n] && [passes $m]} { set mono 0 } } }
set margin_ps [expr {$margin * 10}]
# context figures from the run nearest to zero skew
set ref [lindex [lsort -integer -command {apply {{a b} {expr {abs($a) - abs($b)}}}} $ns] 0]
set r0 $res($ref)
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

set skews [lmap n $ns {jres $res($n)}]
set nl [expr {[string first $wl::root/ $netlist] == 0 ? [string range $netlist [string length $wl::root/] end] : [file tail $netlist]}]
set ctx {}
foreach k {ck1r ck1f ck2r ck2f tcq_rise tcq_fall mux_rise mux_fall} { lappend ctx ${k}_ps [dict get $r0 ${k}_ps] }
wl::writefile [file join $rd repath.json] [json::write object \
    cell [json::write string $cellname] kit [expr {$A(kit) ? "true" : "false"}] corner [json::write string $corner] \
    vdd $vdd temp [dict get [wl::corner $corner] temp] \
    netlist [json::write string $nl] netlist_md5 [json::write string [string tolower [md5::md5 -hex -file $netlist]]] \
    extraction [json::write string [join [wl::netlist_extraction $netlist] " "]] \
    seed $A(seed) cycles $A(cycles) data_changes $changes period_ns $A(period_ns) step_ps $A(step) \
    slew_target_ps [expr {$A(slew) * 1000}] clk_cap_fF [expr {[lindex $caps 0] * 1e15}] d_cap_fF [expr {[lindex $caps 1] * 1e15}] \
    lo_ps [expr {$lo * 10}] hi_ps [expr {$hi * 10}] \
    margin_ps $margin_ps margin_bound [json::write string $bound] monotonic [expr {$mono ? "true" : "false"}] \
    context_skew_ps [expr {$ref * 10}] context [json::write object {*}$ctx] \
    rounds $rounds simulations [llength $ns] seconds $secs \
    skews [json::write array {*}$skews]]\n
# --skew_ps passes: as simulated (it is in the first round when inside the bounds), else by the margin
set skew_ok [expr {[info exists res($skew_steps)] ? [passes $skew_steps] : $margin >= $skew_steps}]
set ok [expr {$skew_ok && ($A(min_margin_ps) eq "" || $margin_ps >= $A(min_margin_ps))}]
set mtxt [expr {$bound eq "below" ? "under [expr {$lo * 10}] ps (fails at the lower bound)" :
    $bound eq "above" ? "at least [expr {$hi * 10}] ps (passes at the upper bound)" : [format "%+d ps (fails at %+d ps)" $margin_ps [expr {$margin_ps + 10}]]}]
wl::verdict $name $ok [format "%s: margin %s; skew %+d ps %s%s; %d cycles, %d data changes; CLK->Q of R1 %s/%s ps, mux %s/%s ps, CLK slew %s/%s ps (rise/fall); %d simulations in %d rounds, %.0f s%s" \
    $who $mtxt $A(skew_ps) [expr {$skew_ok ? "passes" : "fails"}] \
    [expr {$A(min_margin_ps) eq "" ? "" : " (at least $A(min_margin_ps) ps wanted)"}] $A(cycles) $changes \
    {*}[lmap k {tcq_rise tcq_fall mux_rise mux_fall ck1r ck1f} {f1 [dict get $r0 ${k}_ps]}] \
    [llength $ns] $rounds $secs [expr {$mono ? "" : "; NOT MONOTONIC: see repath.json"}]]
exit [expr {$ok ? 0 : 1}]
