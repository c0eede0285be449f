# Low-swing test: with the cell clocked at 250 MHz on a seeded random D (the func.tcl bench, D
# changing once per cycle 1 ns before the rising edge), the swing of its low-swing node
# (cell.tcl swing_node, e.g. CKD) must not exceed the bound.
#   tclsh flow/swing.tcl --cell C --corner c --netlist N [--celldef F] [--seed 1] --run_dir D
#         [--step 10p]
# 24 cycles; levels are settled values at fixed points of each steady-state cycle (the first 8
# cycles are start-up and not counted): the high level is sampled 100 ps before each rising CLK edge
# (CLK low for 1.9 ns, settled), the low level is the node's minimum over the cycle from that edge
# (it falls towards the virtual ground until the falling CLK has come through the chain; at slow
# it has not settled when CLK falls).
# swing = highest high sample - lowest low sample (the worst cycle pair); the node must switch
# (all high samples above VDD/2, all low samples below) or the test fails. The bound is cell.tcl
# swing_bound for the corner (--celldef: the cell.tcl to read, default cells/<cell>/cell.tcl). The min/max of the node over the same
# window (edge overshoot included) and how much the node still fell in the last 200 ps of the high
# phase (a clock chain too slow to settle within the half period) are reported, not judged.
package require cmdline
source [file join [file dirname [info script]] lib wl.tcl]
source [file join [file dirname [info script]] lib bench.tcl]

set opts {
    {cell.arg    ""   "cell name"}
    {corner.arg  typ  "corner from spec/corners.tcl"}
    {netlist.arg ""   "SPICE netlist holding .subckt <cell>"}
    {celldef.arg ""   "cell.tcl of the cell (default cells/<cell>/cell.tcl)"}
    {seed.arg    1    "seed of the D sequence"}
    {run_dir.arg ""   "run folder"}
    {step.arg    10p  "ngspice maximum time step"}
}
if {[catch {array set a [cmdline::getoptions argv $opts "swing.tcl options:"]} msg]} { wl::die $msg }
foreach k {cell netlist run_dir} { if {$a($k) eq ""} { wl::die "swing.tcl: --$k is required" } }
if {![file exists $a(netlist)]} { wl::die "swing.tcl: no netlist $a(netlist)" }
# cycles simulated, of which the first `skip` are start-up (at slow the virtual ground needs a few)
set a(cycles) 24
set a(skip) 8
wl::kit
if {$a(celldef) eq ""} {
    set cell [wl::cell $a(cell)]; set from "cells/$a(cell)/cell.tcl swing_bound"
} else {
    source $a(celldef); set from "[file tail $a(celldef)] swing_bound"
    if {[dict get $cell name] ne $a(cell)} { wl::die "swing.tcl: $a(celldef) defines [dict get $cell name], not $a(cell)" }
}
if {![dict exists $cell swing_node]} { wl::die "swing.tcl: $a(cell) has no swing_node" }
set node [dict get $cell swing_node]
if {![dict exists $cell swing_bound $a(corner)]} { wl::die "swing.tcl: no swing_bound for $a(corner) in $from" }
set bound [dict get $cell swing_bound $a(corner)]
if {![string is double -strict $bound]} { wl::die "swing.tcl: bad bound $bound" }

set nl [bench::read_netlist $a(netlist) $a(cell)]
set probe [bench::probe_node $nl $node]
if {$probe eq ""} { wl::die "swing.tcl: no net $node in $a(netlist)" }
set v "v(x1.$probe)"

# random D changing once per cycle, 1 ns before the edge: the clock node is measured in ordinary
# operation, without the function test's extra mid-phase D change (it couples into CKD)
set bench::decoy 0
set n $a(cycles)
set dir [file normalize $a(run_dir)]
file mkdir $dir
set bits [bench::bits $n $a(seed)]
set half [expr {$bench::period / 2.0}]
set meas {}
for {set k $a(skip)} {$k < $n} {incr k} {
    lappend meas [list hi_$k $v [expr {[bench::edge $k] - $bench::before}]]
    # 200 ps before the end of the high phase and at its end, to show whether it has settled
    lappend meas [list le_$k $v [expr {[bench::edge $k] + $half - $bench::before - 0.2}]]
    lappend meas [list lf_$k $v [expr {[bench::edge $k] + $half - $bench::before}]]
}
set from_t [format %.4fn [expr {[bench::edge $a(skip)] - $half}]]
set to_t [format %.4fn [expr {[bench::edge [expr {$n - 1}]] + $half}]]
set extra [list ".meas tran vmax max $v from=$from_t to=$to_t" ".meas tran vmin min $v from=$from_t to=$to_t"]
for {set k $a(skip)} {$k < $n} {incr k} {
    lappend extra [format ".meas tran lo_%d min %s from=%.4fn to=%.4fn" $k $v [bench::edge $k] \
        [expr {[bench::edge $k] + 2 * $half}]]
}
set deck [bench::deck $a(cell) $a(corner) $a(netlist) $n $bits $meas $extra]
set t0 [clock milliseconds]
set res [bench::simulate $dir $deck $a(step) [bench::tstop $n]]
set tspice [expr {([clock milliseconds] - $t0) / 1000.0}]

set his {}; set los {}; set les {}
for {set k $a(skip)} {$k < $n} {incr k} {
    foreach s {hi lo le lf} {
        if {![dict exists $res ${s}_$k]} { wl::die "swing.tcl: sample ${s}_$k missing, see $dir/bench.out" }
        lappend ${s}s [dict get $res ${s}_$k]
    }
}
set hi [tcl::mathfunc::max {*}$his]
set lo [tcl::mathfunc::min {*}$los]
set swing [expr {$hi - $lo}]
set drift [expr {[lindex $los end] - [lindex $los 0]}]
# largest fall of the low level over the 200 ps before its sample (0 when settled)
set settle [tcl::mathfunc::max {*}[lmap e $les l $lfs {expr {$e - $l}}]]
set txt {}
for {set i 0} {$i < [llength $his]} {incr i} {
    lappend txt [format "%d %.5f %.5f" [expr {$i + $a(skip)}] [lindex $his $i] [lindex $los $i]]
}
wl::writefile [file join $dir levels.txt] "# cycle high low (V)\n[join $txt \n]\n"
set vdd [dict get [wl::corner $a(corner)] vdd]
# the node must follow the clock: every high sample above VDD/2, every cycle's low below it
# (otherwise a node that hardly moves would pass any bound with a tiny or negative "swing")
set lowest_hi [tcl::mathfunc::min {*}$his]
set highest_lo [tcl::mathfunc::max {*}$los]
set switches [expr {$lowest_hi > $vdd / 2.0 && $highest_lo < $vdd / 2.0}]
set ok [expr {$switches && $swing <= $bound}]
set why [expr {$switches ? "" : [format "%s does not switch (high samples down to %.4f V, cycle lows up to %.4f V, VDD/2 %.3f V); " \
    $node $lowest_hi $highest_lo [expr {$vdd / 2.0}]]}]
wl::verdict swing $ok [format "%s%s %s on %s: %s swing %.4f V %s bound %.4f V (%s); high %.4f V, low %.4f V (VDD %.2f), still falling %.1f mV in the last 200 ps of the high phase, low drift %+.4f V over cycles %d-%d, node min/max %.4f/%.4f V; ngspice %.1f s" \
    $why $a(cell) $a(corner) [file tail $a(netlist)] $node $swing [expr {$swing <= $bound ? "<=" : ">"}] $bound $from \
    $hi $lo $vdd [expr {1000 * $settle}] $drift $a(skip) [expr {$n - 1}] [dict get $res vmin] [dict get $res vmax] $tspice]
exit [expr {$ok ? 0 : 1}]
