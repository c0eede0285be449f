# Independent re-simulation of a characterised register against its Liberty (written apart from
# the characteriser flow/char/char.tcl: its own bench, stimulus and measurements), across each table:
# every table is re-simulated at the four corner points of its index range and one interior
# point (2-D), or its two ends and one interior point (1-D), ON index points.
# Stimulus: the edge shape the Liberty's header states (a kit buffer into a capacitor,
# normalised), simulated and sampled by this bench itself and scaled to each index point, from
# stiff sources (flow/resim_bench.tcl). The Liberty's entries hold for that shape: the same
# 20-80 % transition from a kit buffer loaded for it moved a hold time at the large indices by
# more than 10 %, and ideal ramps by more than 10 % the other way (README).
# Multi-bit registers: every bit's D is driven and every Q loaded in the same transients; each
# bit is checked against its own tables (constraint trials carry each bit's own offset).
#   tclsh flow/resim.tcl --cell C --corner typ --lib L --netlist N --run_dir D [--cache C]
# Prints PASS/FAIL per Liberty entry type and a summary line with the number of ngspice runs;
# exit 1 on any failure, 2 on usage. --cache: ngspice logs of identical decks are reused
# (deterministic), so damaged Liberty copies cost only the trials whose times they move.
# Tolerances and why they catch the damages are in flow/resim_checks.tcl.
source [file join [file dirname [info script]] lib spicebench.tcl]
source [file join [file dirname [info script]] lib libparse.tcl]
package require cmdline
package require json::write

set opts {
    {cell.arg wl_etl2_1 "cell"}
    {corner.arg typ "a characterised corner of the spec"}
    {lib.arg "" "Liberty file"}
    {netlist.arg "" "cell netlist (default the pex netlist)"}
    {run_dir.arg "" "run folder"}
    {cache.arg "" "folder of cached ngspice logs (identical decks are not re-run)"}
    {measured.arg "" "write the measurements as JSON here (default run_dir/measured.json)"}
}
set usage "tclsh flow/resim.tcl --cell C --corner typ --lib L --netlist N --run_dir D"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
foreach k {lib run_dir} { if {$A($k) eq ""} { wl::die "--$k is required\n$usage" } }
set cellname $A(cell)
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
set tu [lpct time_unit 1ns]
if {$tu ne "1ns"} { wl::die "time_unit $tu: only 1ns is read" }
set cu [lp::complex $L capacitive_load_unit]
if {[string tolower [lindex $cu 1]] ne "pf" || [lindex $cu 0] != 1} { wl::die "capacitive_load_unit $cu: only (1,pf) is read" }
set lu [string tolower [lpct leakage_power_unit 1pW]]
array set lscale {1pw 1e-12 1nw 1e-9 1uw 1e-6 1mw 1e-3 1w 1}
if {![info exists lscale($lu)]} { wl::die "leakage_power_unit $lu not known" }
# the Q load of setup/hold and min pulse width, and the CLK low time before every measured edge,
# as the Liberty's header states them (the constraints depend on both)
set libtext [wl::readfile $A(lib)]
if {![regexp {Setup/hold and min pulse width at a Q load of ([0-9.eE+-]+) pF} $libtext -> c_con]} {
    wl::die "$A(lib) does not state the Q load of its setup/hold and min pulse width"
}
set c_con [expr {$c_con * 1e-12}]
if {![regexp {Every measured edge follows ([0-9.]+) ns or more of CLK low} $libtext -> low_min]} {
    wl::die "$A(lib) does not state the CLK low time before its measured edges"
}
set low_min [expr {$low_min * 1e-9}]

# ---------------- the register's pins: CLK and one {D Q} pair per bit ----------------
set rp [sb::reg_pins $cellname]
set ckpin [dict get $rp CLK]
set cdef [wl::cell $cellname]
set bits [expr {[dict exists $cdef bits] ? [dict get $cdef bits] : [list [list [dict get $rp D] [dict get $rp Q]]]}]
set nb [llength $bits]
# bench nets: ck, d<k>, q<k>
set pins [dict create $ckpin ck VDD vdut VSS 0]
set k 0
foreach b $bits { lassign $b dp qp; dict set pins $dp d$k; dict set pins $qp q$k; incr k }
foreach p [sb::ports $netlist $cellname] {
    if {![dict exists $pins $p]} { wl::die "port $p of $cellname: the bench drives $ckpin, [join [lmap b $bits {join $b { -> }}] {, }]" }
}
# check names: the bit's Q pin in front when the register has more than one bit
proc bitname {k name} { global bits nb; expr {$nb == 1 ? $name : "[lindex $bits $k 1]_$name"} }

source [file join [file dirname [info script]] resim_bench.tcl]
source [file join [file dirname [info script]] resim_measure.tcl]
source [file join [file dirname [info script]] resim_checks.tcl]
