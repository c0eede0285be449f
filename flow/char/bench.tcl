# The characterisation bench of one cell (every session's deck) and the timing shared by its runs.
#  * CLK is one PWL source VCK; each bit k has its own D source VD<k> and Q load CL<k> (a
#    multi-bit register is measured whole, all bits in the same transients).
#  * The cell's VDD pin has its own source VDDC: energies are -VDD * integral of i(VDDC). The input
#    sources' energy (charging the pin capacitances) is not counted: it is the driver's.
#  * Thresholds: delays 50 %, transitions 20-80 % (raw, no derate).
#  * Every measured edge is preceded by at least one clock edge of the same run (the clock chain
#    and its virtual ground are in their clocked state, not the state after a long stop) and by
#    `recover` of flat CLK low.
namespace eval bench {
    # CLK low before every measured edge (s). After a CLK high long enough for the delayed clock
    # CKD to fall, the chain needs time low to recover: on the extracted netlist at slow, CLK->Q is
    # +41 % after 0.8 ns low, +1.5 % after 1.2 ns, settled (< 0.1 %) after 2 ns (typ: settled
    # after 0.8 ns). The tables hold for a recovered chain; the low minimum pulse width says how
    # much low time that takes.
    variable recover 2e-9
    # CLK flat high of an initialising edge and of the delay runs (+ 15 ns/pF of load there): the
    # window has closed and the chain settled (at slow the delayed clock closes the window about
    # 1.2 ns after the rising edge)
    variable high 1.8e-9
    # delay runs: flat low after the D slot, so that the chain has settled inside each energy window
    variable low 2e-9
    # constraint bench load: the second load index, the one the datasheet quotes
    variable cons_load_index 1
    # 20-80 % transition of the edges that only set a state (an initialising CLK pulse, a CLK fall
    # long before the next measured edge, D's initialising edges): the index's shape would only
    # lengthen the run (at 2.5 ns an edge lasts 7 ns)
    variable fast 20e-12
}

# the deck: ports = bench node of each port of the cell's subcircuit, in order (ck, d<k>, q<k>,
# vddc, 0); bits = number of D/Q pairs
proc bench::deck {file cell netlist ports bits models vdd temp} {
    set t [list "* wordlatch characterisation bench of $cell ($models, $vdd V, $temp C)" \
        ".include $netlist" ".lib cornerMOSlv.lib $models" ".temp $temp" "VDDC vddc 0 $vdd" \
        "VCK ck 0 pwl(0 0 1 0)"]
    for {set k 0} {$k < $bits} {incr k} { lappend t "VD$k d$k 0 pwl(0 0 1 0)" "CL$k q$k 0 1f" }
    lappend t "X1 $ports $cell" ".end"
    wl::writefile $file "[join $t \n]\n"
    return $file
}

# the time extents of edges at transition s: {pr qr pf qf sp} (sp: the longer whole edge)
proc bench::ext {e s} {
    set pr [expr {[dict get $e pr] * $s}]; set qr [expr {[dict get $e qr] * $s}]
    set pf [expr {[dict get $e pf] * $s}]; set qf [expr {[dict get $e qf] * $s}]
    return [list $pr $qr $pf $qf [expr {max($pr + $qr, $pf + $qf)}]]
}

# The verdict on Q of bit b in a constraint or pulse-width trial: Q makes its transition (first
# 50 % crossing in direction dir between from and qc; lvl its final rail), does not cross 50 % a
# second time, and is within 10 % of VDD of the rail at qc (for a hold trial, after the CLK has
# fallen). Returns {ok t50}.
# Not judged: a swing back that stays under 50 % and has decayed by qc. On wl_etl2_1 at typ, with D
# rising 0.11-0.14 ns after CLK (hold, fastest transitions), Q falls through 50 %, swings back to
# 0.3-0.57 V and falls again; a criterion that fails such a swing moves that hold by about 30 ps
# and also disagrees with the re-simulation's (flow/resim_trials.tcl), which looks at Q only in a
# late window: both benches would have to change together (README, "The characteriser").
proc bench::qcheck {b dir lvl from qc vdd} {
    set f [format %.12g $from]; set q [format %.12g $qc]
    set h [expr {$vdd / 2}]
    set m [sp::meas [list t "when v(q$b)=$h $dir=1 from=$f to=$q" t2 "when v(q$b)=$h cross=2 from=$f to=$q" \
        q "find v(q$b) at=$q"]]
    set t [dict get $m t]
    return [list [expr {$t > 0 && [dict get $m t2] < 0 && [dict get $m q] != -1 && abs([dict get $m q] - $lvl) < 0.1 * $vdd}] $t]
}

# every bit's D source and Q load
proc bench::all_d {bits pts} { for {set k 0} {$k < $bits} {incr k} { sp::pwl vd$k $pts } }
proc bench::all_cl {bits c} { for {set k 0} {$k < $bits} {incr k} { sp::set_cap cl$k $c } }

# one RES line: kind, bit, i, j, then key value pairs
proc bench::res {kind bit i j kv} {
    set l "RES $kind $bit $i $j"
    foreach {k v} $kv { append l " $k [expr {[string is double -strict $v] ? [format %.8g $v] : $v}]" }
    puts $l
    flush stdout
}
