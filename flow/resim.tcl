# Independent re-simulation of a characterised cell against its Liberty (written apart from the
# characteriser flow/char.tcl; its own bench, stimulus and measurements).
# Stimulus: CLK and D are driven through kit buffers (sg13g2_buf_1; sg13g2_buf_16 for transitions
# under 40 ps, which buf_1 cannot reach) whose output capacitors are tuned (secant, count-limited)
# until the pin transition hits the wanted table point; the measured pin transition is what the
# Liberty is read at. One ngspice run per experiment.
#   tclsh flow/resim.tcl --cell wl_etl2_1 --corner typ --lib L --netlist N --run_dir D [--cache C]
# Prints PASS/FAIL per Liberty entry type and a summary line; exit 1 on any failure, 2 on usage.
# --drive ramp replaces the buffers by ideal linear ramps (a characteriser's stimulus): a
# diagnostic that separates waveform-shape effects from other differences; never the gate.
# --cache: ngspice logs of identical decks are reused (deterministic), so damaged Liberty copies
# with the same indices cost no simulation.
# Tolerances and why they catch the damages are in flow/resim_checks.tcl (sourced below).
source [file join [file dirname [info script]] lib spicebench.tcl]
source [file join [file dirname [info script]] lib libparse.tcl]
package require cmdline
package require json::write

set opts {
    {cell.arg wl_etl2_1 "cell"}
    {corner.arg typ "typ or slow"}
    {lib.arg "" "Liberty file"}
    {netlist.arg "" "cell netlist (default the pex netlist)"}
    {run_dir.arg "" "run folder"}
    {cache.arg "" "folder of cached ngspice logs (identical decks are not re-run)"}
    {step.arg 2 "transient step for delay and energy runs, ps"}
    {cstep.arg 5 "transient step of the bisection trials (setup, hold, pulse width), ps"}
    {drive.arg buffer "buffer (the bench) or ramp (diagnostic: ideal linear ramps like a characteriser)"}
    {period.arg "" "bench clock period, ns (default 5 at typ, 8 otherwise)"}
    {measured.arg "" "write the measurements as JSON here (default run_dir/measured.json)"}
    {con_index.arg 0 "index (0-based) of the constraint tables where setup, hold and min pulse width are measured, on both axes"}
}
set usage "tclsh flow/resim.tcl --cell C --corner typ|slow --lib L --netlist N --run_dir D"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
foreach k {lib run_dir} { if {$A($k) eq ""} { wl::die "--$k is required\n$usage" } }
set cellname $A(cell)
set cdef [wl::cell $cellname]
set corner $A(corner)
set cnr [wl::corner $corner]
set vdd [dict get $cnr vdd]
set netlist [expr {$A(netlist) eq "" ? [wl::view $cellname pex] : [file normalize $A(netlist)]}]
if {![file exists $netlist]} { wl::die "no netlist $netlist" }
if {![file exists $A(lib)]} { wl::die "no Liberty $A(lib)" }
set rd [file normalize $A(run_dir)]
file mkdir $rd
set cache [expr {$A(cache) eq "" ? "" : [file normalize $A(cache)]}]
set t_start [clock milliseconds]
set nsim 0

# ---------------- Liberty ----------------
if {[catch {lp::load $A(lib)} L]} { wl::die "cannot read $A(lib): $L" }
set C [lp::group $L cell $cellname]
if {$C eq ""} { wl::die "no cell $cellname in $A(lib)" }
proc lpct {name def} { global L; set v [lp::attr $L $name]; expr {$v eq "" ? $def : $v} }
set th_in   [expr {[lpct input_threshold_pct_rise 50] / 100.0}]
set th_out  [expr {[lpct output_threshold_pct_rise 50] / 100.0}]
set th_lo   [expr {[lpct slew_lower_threshold_pct_rise 20] / 100.0}]
set th_hi   [expr {[lpct slew_upper_threshold_pct_rise 80] / 100.0}]
set derate  [lpct slew_derate_from_library 1]
# units: time in ns, capacitance in pF, internal energy in pJ (cap unit x V^2), leakage unit
set tu [lpct time_unit 1ns]
if {$tu ne "1ns"} { wl::die "time_unit $tu: only 1ns is read" }
set cu [lp::complex $L capacitive_load_unit]
if {[string tolower [lindex $cu 1]] ne "pf" || [lindex $cu 0] != 1} { wl::die "capacitive_load_unit $cu: only (1,pf) is read" }
set lu [string tolower [lpct leakage_power_unit 1pW]]
array set lscale {1pw 1e-12 1nw 1e-9 1uw 1e-6 1mw 1e-3 1w 1}
if {![info exists lscale($lu)]} { wl::die "leakage_power_unit $lu not known" }

# ---------------- bench ----------------
set pins [dict create CLK ck D d Q q VDD vdut VSS 0]
foreach p [sb::ports $netlist $cellname] { if {![dict exists $pins $p]} { wl::die "port $p of $cellname: the bench knows CLK D Q VDD VSS" } }
set drivers [sb::kit_subckts [file join $rd drivers.spice] {sg13g2_buf_1 sg13g2_buf_16}]
# clock period of the benches: long enough for the slowest hold window and CLK->Q of the corner
set period [expr {$A(period) ne "" ? $A(period) * 1e-9 : ($corner eq "typ" ? 5e-9 : 8e-9)}]

# events {time level ...} -> PWL with ramps of tr (50 ps at a buffer input)
proc pwl_of {init events {tr 50e-12}} {
    global vdd
    set times {}; set levels {}
    lappend times 0; lappend levels $init
    foreach {t l} $events { lappend times $t; lappend levels $l }
    return [sb::pwl $times $levels $vdd $tr]
}
# How a pin is driven: {buf CAP ?KITBUF?} a kit buffer (default sg13g2_buf_1) with CAP on its
# output (the bench), or with
# --drive ramp (diagnostic only: the characteriser's kind of stimulus) {ramp TR}, an ideal
# linear ramp of 0-100 % time TR at the pin. drv: a fixed drive whose slew does not matter.
proc drv {cap} {
    global A
    expr {$A(drive) eq "ramp" ? [list ramp 60e-12] : [list buf $cap]}
}
proc drive_lines {pin spec init ev} {
    lassign $spec kind v kb
    if {$kind eq "buf"} { return [sb::driven_pin $pin [pwl_of $init $ev] $v [expr {$kb eq "" ? "sg13g2_buf_1" : $kb}]] }
    return [list "V${pin}r ${pin}_b 0 [pwl_of $init $ev $v]" "V${pin}s ${pin}_b $pin 0"]
}
# one experiment: CLK and D as event lists (buffer inputs, or ramp starts), drive specs
proc experiment {tag ckdrv ckev ddrv dinit dev cl tstop step meas {extra {}}} {
    global corner netlist cellname pins drivers rd cache nsim
    set lines [sb::head "resim $tag" $corner [list $netlist] $drivers]
    lappend lines {*}[drive_lines ck $ckdrv 0 $ckev] {*}[drive_lines d $ddrv $dinit $dev]
    lappend lines [sb::instance Xdut $netlist $cellname $pins] "Cload q 0 $cl" {*}$extra
    lappend lines ".tran [format %g $step] [format %g $tstop] 0 [format %g $step]" {*}$meas
    incr nsim
    return [sb::run $rd $tag $lines $cache]
}
proc clock_events {edges width} {
    set ev {}
    foreach t $edges { lappend ev $t 1 [expr {$t + $width}] 0 }
    return $ev
}
proc slew_meas {name node dir td} {
    global vdd th_lo th_hi
    set lo [expr {$th_lo * $vdd}]; set hi [expr {$th_hi * $vdd}]
    if {$dir eq "rise"} { return ".meas tran $name trig v($node) val=$lo rise=1 td=$td targ v($node) val=$hi rise=1 td=$td" }
    return ".meas tran $name trig v($node) val=$hi fall=1 td=$td targ v($node) val=$lo fall=1 td=$td"
}
proc delay_meas {name from fdir to tdir td} {
    global vdd th_in th_out
    return ".meas tran $name trig v($from) val=[expr {$th_in * $vdd}] $fdir=1 td=$td targ v($to) val=[expr {$th_out * $vdd}] $tdir=1 td=$td"
}

# Tune the capacitor on pin's buffer output until its <dir> transition equals target (s).
# Count-limited secant. Targets under 40 ps are driven by sg13g2_buf_16: buf_1 with no capacitor
# gives 28 ps typ / 43 ps slow on CLK, buf_16 12 ps / 18 ps (rising). When even buf_16 with no
# capacitor is slower than the target, the nearest reachable point is taken (smallest
# capacitor) and the Liberty is read at the transition measured there.
# Returns {drive measured-slew slew-of-the-opposite-edge}; a pin/dir/target is tuned once.
array set calmemo {}
proc calibrate {pin dir target} {
    global period vdd A th_lo th_hi calmemo
    if {$A(drive) eq "ramp"} { return [list [list ramp [expr {$target / ($th_hi - $th_lo)}]] $target $target] }
    if {[info exists calmemo($pin,$dir,$target)]} { return $calmemo($pin,$dir,$target) }
    set kb [expr {$target < 40e-12 ? "sg13g2_buf_16" : "sg13g2_buf_1"}]
    set cmin 1e-18
    set key cal_${pin}_${dir}_[format %.0f [expr {$target * 1e15}]]
    set c [expr {$kb eq "sg13g2_buf_1" ? max(1e-15, 20e-15 * $target / 100e-12) : 5e-15}]
    set odir [expr {$dir eq "rise" ? "fall" : "rise"}]
    set tds {ck,rise 5.5e-9 ck,fall 8e-9 d,rise 3.5e-9 d,fall 8e-9}
    set hist {}
    for {set it 0} {$it < 10} {incr it} {
        # two CLK cycles; D rises in the first low phase, falls with the second falling edge
        set ck [clock_events {1e-9 6e-9} 2.5e-9]
        set dv {4e-9 1 8.5e-9 0}
        set ckc [expr {$pin eq "ck" ? [list buf $c $kb] : [list buf 10e-15]}]
        set dc [expr {$pin eq "d" ? [list buf $c $kb] : [list buf 10e-15]}]
        set m [list [slew_meas s $pin $dir [dict get $tds $pin,$dir]] [slew_meas so $pin $odir [dict get $tds $pin,$odir]]]
        set r [experiment ${key}_$it $ckc $ck $dc 0 $dv 10e-15 11e-9 2e-12 $m]
        set s [sb::get $r s]; set so [sb::get $r so]
        if {$s eq "" || $so eq ""} { wl::die "calibration of $pin $dir: no transition measured" }
        lappend hist $c $s
        set res [list [list buf $c $kb] $s $so]
        if {abs($s / $target - 1) < 0.01} { return [set calmemo($pin,$dir,$target) $res] }
        if {$c <= $cmin && $s > $target} {
            puts "INFO calibration of $pin $dir: [format %.2f [expr {$target * 1e12}]] ps is sharper than $kb drives; nearest reachable [format %.2f [expr {$s * 1e12}]] ps"
            return [set calmemo($pin,$dir,$target) $res]
        }
        if {[llength $hist] >= 4} {
            lassign [lrange $hist end-3 end] c0 s0 c1 s1
            set cn [expr {abs($s1 - $s0) > 1e-15 ? $c1 + ($target - $s1) * ($c1 - $c0) / ($s1 - $s0) : $c1 * $target / $s1}]
        } else {
            set cn [expr {$c * $target / $s}]
        }
        set c [expr {max($cn, $cmin)}]
    }
    wl::die "calibration of $pin $dir to $target did not converge: $hist"
}

source [file join [file dirname [info script]] resim_measure.tcl]
source [file join [file dirname [info script]] resim_checks.tcl]
