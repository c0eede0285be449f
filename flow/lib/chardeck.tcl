# The ngspice deck of one characterisation corner (flow/char.tcl writes and runs it).
# Everything of a corner runs in ONE ngspice session: the .control block first simulates the
# driver waveform, then loops over the Liberty indices, re-shapes the sources with `alter` (PWL
# lists, load capacitor) and bisects constraints in the control language. Results are printed as
# lines `RES <kind> <i> <j> key value ...`.
#
# Bench (documented in the datasheet and the Liberty header):
#  * Driver-shaped inputs, as production characterisers use: the session's first run drives a kit
#    sg13g2_buf_1 (kit schematic netlist, same corner, own supply) from a 50 ps ramp into a
#    capacitor (drv_cap) and samples its rising and falling output at `npts` points evenly spaced
#    in time between the 0.2 % and 99.5 % crossings. Each waveform is normalised to its 50 % time
#    and 20-80 % transition (first point 0, last point 1, monotonic). Every CLK and D edge of the
#    bench is that waveform scaled in time so its 20-80 % transition equals the table's index.
#    The normalised shape hardly depends on the capacitor (20 fF to 150 fF: taus within 0.02).
#  * Each pin is the sum of two series PWL sources: one holding every rising edge (a staircase
#    up), one every falling edge (a staircase down). Edges of one pin may overlap (a pulse
#    narrower than its edges, minimum pulse width): the pin then sees their superposition, as a
#    driver would give. The source touching the pin (VCK, VD) measures the pin current.
#  * The cell's VDD pin has its own source VDDC: energies are -VDD * integral of i(VDDC). The input
#    sources' energy (charging the pin capacitances) is not counted: it is the driver's.
#  * Q drives a capacitor CL only. Thresholds: delays 50 %, transitions 20-80 % (raw, no derate).
#  * Every measured edge is preceded by at least one clock edge from the same run (the clock chain
#    and its virtual ground are in their clocked state, not the state after a long stop) and by at
#    least `recover` of CLK low.
#  * Times computed in the control language reach the PWL lists through $& substitution, which
#    prints 6 significant digits: 1 ps at 100 ns and above. The shape points of one edge are at
#    least 0.15 x its transition apart (2.8 ps at the fastest index). The leakage run (200 us) has
#    its times written by Tcl instead.
namespace eval chardeck {
    # time step (max step of the integrator): 10 ps for delay/power runs, 40 ps for the bisections
    # (measured on the schematic netlist: CLK->Q moves 0.6 ps at 10 ps, 1.5 ps at 20 ps and 1.4 ps
    # at 50 ps against 2 ps; the hold pass/fail boundary did not move; the bisection compares each
    # trial with a reference from the same bench and step)
    variable step_delay 10p
    variable step_bisect 40p
    # constraint bench load (pF): the second load index, the one the datasheet quotes
    variable cons_load_index 1
    # CLK low time before every measured edge (s). After a CLK high long enough for the delayed
    # clock CKD to fall, the chain needs time low to recover: on the extracted netlist (20:18Z) at
    # slow, CLK->Q is +41 % after 0.8 ns low, +1.5 % after 1.2 ns, settled (< 0.1 %) after 2 ns
    # (typ: settled after 0.8 ns). The tables hold for a recovered chain; the low minimum pulse
    # width (push-out criterion) says how much low time that takes.
    variable recover 2e-9
    # delay / power runs: CLK flat high `high` (+ 15 ns/pF of load) and flat low `low` after the D
    # slot, so that the clock chain has settled inside each energy window (at slow the delayed clock
    # closes the window about 1.2 ns after the rising edge and settles more than 1 ns after CLK falls)
    variable high 1.8e-9
    variable low 2e-9
    # driver waveform: kit buffer, its load, its input ramp, points per edge. Every PWL point is a
    # breakpoint of the integrator: with 30 points the constraint runs took 4x the steps of linear
    # ramps (10 min per corner); with 20 (0.155 x the transition apart) linear interpolation between
    # points is off the buffer's curve by less than 0.5 % of VDD (worst in the knee of the tail).
    variable driver sg13g2_buf_1
    variable drv_cap 60e-15
    variable drv_in_ramp 50e-12
    variable npts 20
    # pin capacitance / D power / CLK power tables are taken from the j = 0 (smallest load) runs;
    # D pin capacitance from the dcap runs (D edges with CLK low and high, Q = 0 and 1)
}

# The driver's subcircuit from the kit's schematic netlist into file (the whole kit netlist is not
# included: it would also define cells our netlists might name).
proc chardeck::driver_file {file} {
    variable driver
    set kit [file join [wl::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set out {}; set keep 0
    foreach l [split [wl::readfile $kit] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} { set keep [string equal $n $driver] }
        if {$keep} { lappend out $l }
        if {$keep && [regexp -nocase {^\.ends} $l]} { set keep 0 }
    }
    if {![llength $out]} { wl::die "chardeck: no $driver in $kit" }
    wl::writefile $file "[join $out \n]\n"
    return $file
}

# maximum step of a transient run: 7 % below the print step. With the maximum step equal to the
# print step ngspice sometimes stops with "Timestep too small" at a PWL breakpoint (seen at slow
# with the driver-shaped edges' many breakpoints).
proc chardeck::tmax {step} {
    set v [string map {p e-12 n e-9} $step]
    return [format %.4g [expr {0.93 * $v}]]
}

# control code: one transient to tstop; when ngspice aborts it ("Timestep too small" at a PWL
# breakpoint: seen at typ in a setup/hold run whose D and CLK edges nearly met) the run is
# repeated with the maximum step 0.7 x and then 0.5 x, so an aborted run never counts as a failing
# trial (its measures would all be missing; a hold of 0.246 ns instead of 0.120 at typ); still
# aborted, the corner fails (RES aborted). ind: the indentation of the surrounding code.
proc chardeck::tran {step ind} {
    set tm [chardeck::tmax $step]
    set l [list "${ind}tran $step \$&tstop 0 $tm"]
    foreach k {0.7 0.5} {
        lappend l "${ind}let tlast = time\[length(time) - 1\]" "${ind}if tlast < tstop - 1e-12" \
            "${ind} echo RETRY tran at \$&tlast of \$&tstop, max step x $k" "${ind} destroy all" \
            "${ind} tran $step \$&tstop 0 [format %.4g [expr {$k * $tm}]]" "${ind}end"
    }
    # still short: char.tcl fails the corner on this line
    lappend l "${ind}let tlast = time\[length(time) - 1\]" "${ind}if tlast < tstop - 1e-12" \
        "${ind} echo RES aborted 0 0 at \$&tlast of \$&tstop" "${ind}end"
    return [join $l \n]
}

# control code: set `out` to max(a, b) (expressions in control-language vectors)
proc chardeck::max {out a b} {
    return "let $out = (($a)+($b)+abs(($a)-($b)))/2"
}

# --- the driver waveform (first run of the session) ------------------------------------------
# Vectors left in the const plot: shr_t / shr_v (rising: normalised times (t - t50)/t2080 and
# levels 0..1), shf_t / shf_v (falling, levels = fraction of the swing done), the pre / post
# extents of each (shpr shqr shpf shqf, per unit transition) and hw, the largest of them.
proc chardeck::shape_block {vdd} {
    variable npts
    set n $npts
    set t {}
    lappend t "* ===== driver waveform: kit buffer into a capacitor, normalised ====="
    lappend t "tran 1p 16e-9"
    foreach {d e a b} {r rise 0.002 0.995 f fall 0.998 0.005} {
        foreach {nm lv} [list 20 0.2 50 0.5 80 0.8 a $a b $b] {
            if {$d eq "f" && $nm in {20 80}} { set lv [expr {1 - $lv}] }
            lappend t "meas tran b$nm$d when v(bo)=[format %.6g [expr {$lv * $vdd}]] $e=1"
        }
        lappend t "let bs$d = [expr {$d eq "r" ? "b80r - b20r" : "b80f - b20f"}]"
        for {set j 0} {$j < $n} {incr j} {
            lappend t "let bt = ba$d + $j*(bb$d - ba$d)/[expr {$n - 1}]"
            lappend t "meas tran bv$d$j find v(bo) at=\$&bt"
            lappend t "let sh${d}_t\[$j\] = (bt - b50$d)/bs$d"
            if {$j == 0} {
                lappend t "let sh${d}_v\[0\] = 0"
            } elseif {$j == $n - 1} {
                lappend t "let sh${d}_v\[$j\] = 1"
            } else {
                lappend t "let x = [expr {$d eq "r" ? "bv$d$j/vdd" : "1 - bv$d$j/vdd"}]"
                lappend t [chardeck::max x x "sh${d}_v\[[expr {$j - 1}]\]"]
                lappend t "let x = (x + 1 - abs(x - 1))/2"
                lappend t "let sh${d}_v\[$j\] = x"
            }
        }
    }
    lappend t "let shpr = -shr_t\[0\]" "let shqr = shr_t\[[expr {$n - 1}]\]"
    lappend t "let shpf = -shf_t\[0\]" "let shqf = shf_t\[[expr {$n - 1}]\]"
    lappend t [chardeck::max hw shpr shqr] [chardeck::max hw hw shpf] [chardeck::max hw hw shqf]
    lappend t "echo RES driver 0 0 rise_2080 \$&bsr fall_2080 \$&bsf pre_rise \$&shpr post_rise \$&shqr pre_fall \$&shpf post_fall \$&shqf"
    for {set j 0} {$j < $n} {incr j} {
        lappend t "let x = shr_t\[$j\]" "let y = shr_v\[$j\]" "let z = shf_t\[$j\]" "let w = shf_v\[$j\]"
        lappend t "echo RES shape $j 0 rise_t \$&x rise_v \$&y fall_t \$&z fall_v \$&w"
    }
    lappend t "destroy all"
    lappend t "* the buffer stays in the circuit, input low and supply off: powered, it made later runs at"
    lappend t "* slow stop with 'Timestep too small' (trouble with its supply branch)"
    lappend t "alter @vbi\[pwl\] = \[ 0 0 1 0 \]"
    lappend t "alter @vddb\[dc\] = 0"
    return [join $t \n]
}

# --- pin waveforms -------------------------------------------------------------------------
# A staircase source `src` (vck / vckr / vd / vdr) holding edges of one direction at the 50 %
# times `edges` (control-language expressions, in time order, each edge finished before the
# next starts) with 20-80 % transition `slew` (an expression). Returns {setup trial}: setup (once
# per block, after the shape run) builds the constant vectors, trial sets the PWL list.
# The PWL list is one vector w = sum_k mask_k * edge_k + tau * slew + level, alternating times and
# levels, substituted whole with $&.
# An edge written `=expr` is an initialising edge (it only sets a state, nothing is measured on
# it or right after it): 3 points (start, 50 %, end of the driver waveform) instead of npts, as
# every PWL point costs the integrator a breakpoint.
proc chardeck::stair {tag src dir edges slew vdd} {
    variable npts
    set n $npts
    set s [expr {$dir eq "rise" ? "r" : "f"}]
    set sign [expr {$dir eq "rise" ? 1 : -1}]
    # points of each edge: {tau-expression level-expression}
    set full {}
    for {set j 0} {$j < $n} {incr j} { lappend full [list "sh${s}_t\[$j\]" "sh${s}_v\[$j\]"] }
    set coarse [list [list "sh${s}_t\[0\]" 0] {0 0.5} [list "sh${s}_t\[[expr {$n - 1}]\]" 1]]
    set exprs {}; set pts {}
    foreach e $edges {
        if {[string index $e 0] eq "="} { lappend exprs [string range $e 1 end]; lappend pts $coarse } \
        else { lappend exprs $e; lappend pts $full }
    }
    set len [expr {2 * [tcl::mathop::+ {*}[lmap p $pts {llength $p}]]}]
    set setup {}
    lappend setup "let ${tag}_tau = vector($len)*0" "let ${tag}_lv = vector($len)*0"
    set p 0
    set k 0
    foreach ep $pts {
        set m [lrepeat $len 0]
        foreach pt $ep {
            lassign $pt tau lv
            lset m $p 1
            lappend setup "let ${tag}_tau\[$p\] = $tau"
            lappend setup "let ${tag}_lv\[[expr {$p + 1}]\] = [expr {$sign * $vdd}]*($k + $lv)"
            incr p 2
        }
        lappend setup "compose ${tag}_m$k values $m"
        incr k
    }
    set terms {}
    set k 0
    foreach e $exprs { lappend terms "${tag}_m$k*($e)"; incr k }
    set trial [list "let ${tag}_w = [join $terms { + }] + ${tag}_tau*($slew) + ${tag}_lv" \
                    "alter @$src\[pwl\] = \[ 0 0 \$&${tag}_w \]"]
    return [list [join $setup \n] [join $trial \n]]
}
# a pin's rising and falling edges (lists in time order) -> {setup trial} for both sources
proc chardeck::pin {tag pin rises falls slew vdd} {
    lassign [chardeck::stair ${tag}r v${pin}r rise $rises $slew $vdd] s1 t1
    lassign [chardeck::stair ${tag}f v$pin fall $falls $slew $vdd] s2 t2
    return [list "$s1\n$s2" "$t1\n$t2"]
}
# mark the edges at positions idx (0-based) of a list as initialising (3 points)
proc chardeck::coarse {edges idx} {
    set out {}
    set i 0
    foreach e $edges { lappend out [expr {$i in $idx ? "=$e" : $e}]; incr i }
    return $out
}
# CLK pulses {e h ...} (50 % rising time, 50 % to 50 % high time): start and end e_a e_b of the
# rising edge and e_c e_d of the falling edge (extents cpr cqr cpf cqf of the current CLK
# transition) and the rising / falling edge lists
proc chardeck::clk_points {edges} {
    set lines {}; set rises {}; set falls {}
    foreach {e h} $edges {
        lappend lines "let ${e}_a = $e - cpr" "let ${e}_b = $e + cqr" \
                      "let ${e}_c = $e + $h - cpf" "let ${e}_d = $e + $h + cqf"
        lappend rises $e; lappend falls "$e + $h"
    }
    return [list [join $lines \n] $rises $falls]
}
# D transitions {t50 level-after ...} alternating, starting with a rise from 0: bounds dp<n>a/b
proc chardeck::d_points {trans} {
    set lines {}; set rises {}; set falls {}
    set n 0
    foreach {t lvl} $trans {
        lappend lines "let dp${n}a = $t - rd/2" "let dp${n}b = $t + rd/2"
        if {$lvl eq "vdd"} { lappend rises $t } else { lappend falls $t }
        incr n
    }
    return [list [join $lines \n] $rises $falls]
}

# The whole deck. Arguments: dict with netlist cell ports(list of bench node names in subckt port
# order) vdd temp models steps(bisection count) driverfile (file with the driver's subcircuit) and
# the spec's liberty indices.
proc chardeck::deck {a} {
    variable step_delay; variable step_bisect; variable cons_load_index
    variable drv_cap; variable drv_in_ramp; variable npts
    dict with a {}
    set d1 [dict get $liberty delay_index_1]
    set d2 [dict get $liberty delay_index_2]
    set ci [dict get $liberty constraint_index]
    set cl_cons [expr {[lindex $d2 $cons_load_index] * 1e-12}]
    # ns / pF index lists in seconds / farads for the control loops
    set d1s [lmap x $d1 {format %.6ge-9 $x}]
    set d2s [lmap x $d2 {format %.6ge-12 $x}]
    set cis [lmap x $ci {format %.6ge-9 $x}]

    set t {}
    lappend t "* wordlatch characterisation of $cell, corner $corner ($models, $vdd V, $temp C)"
    lappend t "* generated by flow/char.tcl -- netlist: $netlist"
    lappend t ".include $netlist"
    lappend t ".include $driverfile"
    lappend t ".lib cornerMOSlv.lib $models"
    lappend t ".temp $temp"
    lappend t "VDDC vddc 0 $vdd"
    lappend t "* each pin: a staircase of its rising edges in series with one of its falling edges"
    lappend t "VCKR ckm 0 pwl(0 0 1 0)"
    lappend t "VCK ck ckm pwl(0 0 1 0)"
    lappend t "VDR dm 0 pwl(0 0 1 0)"
    lappend t "VD d dm pwl(0 0 1 0)"
    lappend t "X1 $ports $cell"
    lappend t "CL q 0 1f"
    lappend t "* the driver whose output waveform shapes every edge (own supply, first run only)"
    set r1 [expr {1e-9 + $drv_in_ramp}]
    lappend t "VDDB vddb 0 $vdd"
    lappend t "VBI bi 0 pwl(0 0 1e-9 0 [format %g $r1] $vdd 8e-9 $vdd [format %g [expr {8e-9 + $drv_in_ramp}]] 0)"
    lappend t "XBUF bo bi vddb 0 $chardeck::driver"
    lappend t "CBUF bo 0 [format %g $drv_cap]"
    lappend t ".control"
    lappend t "set noaskquit"
    lappend t "save v(ck) v(d) v(q) v(bo) i(vddc) i(vck) i(vd)"
    lappend t "* persistent vectors live in the const plot: create them before the first run"
    lappend t "let zero = 0"
    lappend t "let vdd = $vdd"
    lappend t "let half = vdd/2"
    lappend t "let v20 = 0.2*vdd"
    lappend t "let v80 = 0.8*vdd"
    lappend t "let nsteps = $steps"
    lappend t "let ii = 0"
    lappend t "let jj = 0"
    lappend t "let kk = 0"
    lappend t "let hzmax = 0"
    lappend t "let h0 = 0"
    foreach v {rc rd rcl rdl cs ds sc cl tq tl per tstop x y z w bt hw shpr shqr shpf shqf cpr cqr cpf cqf dsp} { lappend t "let $v = 0" }
    foreach v {shr_t shr_v shf_t shf_v} { lappend t "let $v = vector($npts)*0" }
    lappend t [chardeck::shape_block $vdd]
    # `blocks` (development only) picks a subset of the runs
    if {![info exists blocks]} { set blocks {delay cons mpw dcap leak} }
    if {"delay" in $blocks} { lappend t [chardeck::delay_block $d1s $d2s $step_delay $vdd] }
    if {"cons" in $blocks}  { lappend t [chardeck::cons_block $cis $cl_cons $step_bisect $vdd] }
    if {"mpw" in $blocks}   { lappend t [chardeck::mpw_block $cis $cl_cons $step_bisect [lindex $d1s 1] $vdd] }
    if {"dcap" in $blocks}  { lappend t [chardeck::dcap_block $d1s [lindex $d2s 0] $step_delay $vdd] }
    if {"leak" in $blocks}  { lappend t [chardeck::leak_block $vdd] }
    lappend t "echo RES done 0 0"
    lappend t ".endc"
    lappend t ".end"
    return "[join $t \n]\n"
}

# extents of the driver waveform at transition sc: pre / post of a rising and a falling edge and
# the longer of the two edges
proc chardeck::extents {sc} {
    return [join [list "let cpr = shpr*$sc" "let cqr = shqr*$sc" "let cpf = shpf*$sc" "let cqf = shqf*$sc" \
        [chardeck::max dsp {cpr + cqr} {cpf + cqf}]] \n]
}

# --- 7 x 7 CLK->Q delay, transition and energy; pin charges and D energy from the j = 0 runs ----
# Run layout (one run per CLK transition x load): 5 rising CLK edges k = 0..4 (4 when j > 0).
# Rising edge k: 50 % at e_k, from e_k_a (its start) to its end, then CLK flat high for tq (the
# module's `high` + 15 ns/pF of load), the falling edge from e_k_c (its start), then a D slot from
# w_k (0.3 ns after the falling edge ended: one D edge or none) and `low` of flat low before the
# next rising edge starts. D (same transition as CLK) rises in slot 0 and falls in slot 2, so edge 0
# initialises Q = 0, edge 1 makes Q rise, edge 2 keeps Q = 1 (no change), edge 3 makes Q fall,
# edge 4 keeps Q = 0. Energy windows: a rising edge = e_k_a .. e_k_c (the high phase, the clock
# chain settled at its end); a falling edge = the whole low phase of a period without a D change
# (e_k_c .. e_k+1_a); D = its slot minus the same slot of a period without a D change in the same
# state. Window lengths are printed (char.tcl subtracts the leakage over them).
proc chardeck::delay_block {d1s d2s step vdd} {
    variable high; variable low
    set t {}
    lappend t "* ===== CLK->Q tables ====="
    # the initialising edge e0 and the last falling edge f4 (after the last measurement) have 3
    # points (stair); every other edge has the driver's shape
    lassign [chardeck::pin dlc ck {=e0 e1 e2 e3 e4} {f0 f1 f2 f3 =f4} sc $vdd] cset ctrial
    lassign [chardeck::pin dld d {s0} {s2} sc $vdd] dset dtrial
    lappend t $cset $dset
    lappend t "let ii = 0"
    lappend t "foreach slew $d1s"
    lappend t " let sc = \$slew"
    lappend t [chardeck::extents sc]
    lappend t " let jj = 0"
    lappend t " foreach load $d2s"
    lappend t "  let cl = \$load"
    lappend t "  alter cl = \$load"
    lappend t "  let tq = $high + 1.5e4*cl"
    lappend t "  let per = cpr + cqr + tq + cpf + cqf + 0.3e-9 + dsp + $low"
    for {set k 0} {$k < 5} {incr k} {
        lappend t "  let e$k = 0.2e-9 + cpr + $k*per" "  let e${k}_a = e$k - cpr" \
            "  let e${k}_c = e$k + cqr + tq" "  let f$k = e${k}_c + cpf" "  let e${k}_d = f$k + cqf" \
            "  let w$k = e${k}_d + 0.3e-9"
    }
    lappend t "  let s0 = w0 + cpr" "  let s2 = w2 + cpf" "  let dp0a = w0" "  let dp1a = w2"
    lappend t $ctrial $dtrial
    lappend t "  let tstop = e3_c + 10e-12"
    lappend t "  if jj < 0.5"
    lappend t "   let tstop = e4_c + 10e-12"
    lappend t "  end"
    lappend t [chardeck::tran $step "  "]
    foreach v {cr cf rt ft qr qf qn1 qn0 qf0 qf1 qdr0 qdr1 qdf0 qdf1 qdr qdf ckr1 ckr0 ckf0 ckf1 ckc1 ckc0 dr df q1 q0} {
        lappend t "  let $v = -1"
    }
    lappend t "  meas tran cr trig v(ck) val=\$&half rise=1 td=\$&e1_a targ v(q) val=\$&half rise=1 td=\$&e1_a"
    lappend t "  meas tran rt trig v(q) val=\$&v20 rise=1 td=\$&e1_a targ v(q) val=\$&v80 rise=1 td=\$&e1_a"
    lappend t "  meas tran cf trig v(ck) val=\$&half rise=1 td=\$&e3_a targ v(q) val=\$&half fall=1 td=\$&e3_a"
    lappend t "  meas tran ft trig v(q) val=\$&v80 fall=1 td=\$&e3_a targ v(q) val=\$&v20 fall=1 td=\$&e3_a"
    lappend t "  * Q settled before the CLK falls (checked by char.tcl)"
    lappend t "  meas tran q1 find v(q) at=\$&e1_c"
    lappend t "  meas tran q0 find v(q) at=\$&e3_c"
    lappend t "  * supply charge of the rising-edge high phases with Q rising / falling"
    lappend t "  meas tran qr integ i(vddc) from=\$&e1_a to=\$&e1_c"
    lappend t "  meas tran qf integ i(vddc) from=\$&e3_a to=\$&e3_c"
    lappend t "  if jj < 0.5"
    lappend t "   * no-change rising edges (state 1 at edge 2, state 0 at edge 4); falling edges: the whole"
    lappend t "   * low phase of a period without a D change (Q=1 after edge 1, Q=0 after edge 3)"
    lappend t "   meas tran qn1 integ i(vddc) from=\$&e2_a to=\$&e2_c"
    lappend t "   meas tran qn0 integ i(vddc) from=\$&e4_a to=\$&e4_c"
    lappend t "   meas tran qf0 integ i(vddc) from=\$&e3_c to=\$&e4_a"
    lappend t "   meas tran qf1 integ i(vddc) from=\$&e1_c to=\$&e2_a"
    lappend t "   * D edges with CLK low: supply charge of the D slot minus that of the same slot without a D"
    lappend t "   * change in the same state (the clock chain may still draw current there), D pin charge"
    lappend t "   meas tran qdr0 integ i(vddc) from=\$&w0 to=\$&e1_a"
    lappend t "   meas tran qdr1 integ i(vddc) from=\$&w3 to=\$&e4_a"
    lappend t "   meas tran qdf0 integ i(vddc) from=\$&w2 to=\$&e3_a"
    lappend t "   meas tran qdf1 integ i(vddc) from=\$&w1 to=\$&e2_a"
    lappend t "   let qdr = qdr0 - qdr1"
    lappend t "   let qdf = qdf0 - qdf1"
    lappend t "   meas tran dr integ i(vd) from=\$&w0 to=\$&e1_a"
    lappend t "   meas tran df integ i(vd) from=\$&w2 to=\$&e3_a"
    lappend t "   * CLK pin charge: rising edges that do not change Q (Q=1 edge 2, Q=0 edge 4) and that"
    lappend t "   * capture (edge 1: Q rises, edge 3: Q falls); falling edges after either capture"
    lappend t "   meas tran ckr1 integ i(vck) from=\$&e2_a to=\$&e2_c"
    lappend t "   meas tran ckr0 integ i(vck) from=\$&e4_a to=\$&e4_c"
    lappend t "   meas tran ckc1 integ i(vck) from=\$&e1_a to=\$&e1_c"
    lappend t "   meas tran ckc0 integ i(vck) from=\$&e3_a to=\$&e3_c"
    lappend t "   meas tran ckf0 integ i(vck) from=\$&e3_c to=\$&e4_a"
    lappend t "   meas tran ckf1 integ i(vck) from=\$&e1_c to=\$&e2_a"
    lappend t "  end"
    lappend t "  let wnr = e1_c - e1_a"
    lappend t "  let wnf = e2_a - e1_c"
    lappend t "  let wnd = e1_a - w0"
    lappend t "  echo RES delay \$&ii \$&jj cell_rise \$&cr cell_fall \$&cf rise_transition \$&rt fall_transition \$&ft q_hi \$&q1 q_lo \$&q0 chg_rise \$&qr chg_fall \$&qf chg_nc1 \$&qn1 chg_nc0 \$&qn0 chg_ckf0 \$&qf0 chg_ckf1 \$&qf1 chg_drise \$&qdr chg_dfall \$&qdf pin_d_rise \$&dr pin_d_fall \$&df pin_ck_rise1 \$&ckr1 pin_ck_rise0 \$&ckr0 pin_ck_cap1 \$&ckc1 pin_ck_cap0 \$&ckc0 pin_ck_fall0 \$&ckf0 pin_ck_fall1 \$&ckf1 win_rise \$&wnr win_fall \$&wnf win_d \$&wnd slew \$slew load \$load"
    lappend t "  destroy all"
    lappend t "  let jj = jj + 1"
    lappend t " end"
    lappend t " let ii = ii + 1"
    lappend t "end"
    return [join $t \n]
}

# --- 4 x 4 setup and hold (D rise and fall) by bisection -------------------------------------
# One run holds four tests, each after its own initialising edge:
#   e0 init Q=0 | e1 SR: D rises ts_r before e1       | e2 init Q=1 | e3 SF: D falls ts_f before e3
#   e4 init Q=1 | e5 HR: D=0 at e5, rises th_r after    | e6 init Q=0 | e7 HF: D=1 at e7, falls th_f after
# Times are 50 % points. A test passes when Q makes its transition, its first 50 % crossing comes
# within 1.1 x the reference CLK->Q of the same test (step 0: D at the pass end of its bracket,
# far from the edge), Q does not cross 50 % a second time, and Q is within 10 % of VDD of the
# right rail before the next edge. Brackets: setup [sl, sh], hold [hl, hh] (fail end, pass end);
# the result is the pass end after nsteps halvings (conservative by at most one step).
proc chardeck::cons_block {cis cl step vdd} {
    variable recover; variable high
    set t {}
    lappend t "* ===== setup / hold ====="
    lappend t "alter cl = $cl"
    set edges {}
    # each edge stays high until exactly `recover` of flat low is left before the next one (hg<k>,
    # set once the edges are placed): an edge pushed later by its D transition (wide constraint
    # brackets at large D transitions) must not get a longer, more recovered low phase than the
    # Liberty states (at typ, CLK 0.52 ns and D 1.26 ns, 10 ns of low gave a hold 30 ps shorter)
    foreach k {0 1 2 3 4 5 6 7} { lappend edges e$k hg$k }
    lassign [chardeck::clk_points $edges] ckcode rises falls
    # every CLK edge driver-shaped (npts points); 3-point edges for the D transitions that only
    # initialise (far from any test edge). (3-point CLK falls and initialising CLK edges gave the
    # same setup / hold / CLK->Q within 4 ps and saved about 10 % of the run time; kept shaped.)
    lassign [chardeck::pin cnc ck $rises $falls cs $vdd] cset ctrial
    set dtr {tsr vdd tsf zero fr1 vdd ff1 zero thr vdd ff2 zero fr2 vdd thf zero}
    lassign [chardeck::d_points $dtr] dcode rises falls
    lassign [chardeck::pin cnd d [chardeck::coarse $rises {1 3}] [chardeck::coarse $falls {1 2}] ds $vdd] dset dtrial
    lappend t $cset $dset
    lappend t "let ii = 0"
    lappend t "foreach cslew $cis"
    lappend t " let cs = \$cslew"
    lappend t " * rc, rd: bounds of the edges (each lies within +- rc/2 of its 50 % time); rcl, rdl: the 0-100 %"
    lappend t " * time of a linear ramp of the same 20-80 % transition (the brackets were set up on those)"
    lappend t " let rc = 2*hw*cs"
    lappend t " let rcl = cs/0.6"
    lappend t [chardeck::extents cs]
    lappend t " let jj = 0"
    lappend t " foreach dslew $cis"
    lappend t "  let ds = \$dslew"
    lappend t "  let rd = 2*hw*ds"
    lappend t "  let rdl = ds/0.6"
    lappend t "  * brackets (s). The first point (fastest CLK and D) is the probe: wide brackets; its hold h0"
    lappend t "  * places the others. Measured on the schematic at typ and slow, setup lies within"
    lappend t {  * -0.2 rcl .. 0.45 rdl and hold within h0 - 0.15 rdl .. h0 + 0.4 rcl + 0.35 rdl (linear ramps);}
    lappend t "  * the brackets add margin (more for the driver's tails), and a bracket that was never crossed"
    lappend t "  * fails the run (char.tcl)."
    lappend t "  if ii + jj < 0.5"
    lappend t "   let sl = -0.5e-9"
    lappend t "   let sh = 0.5e-9"
    lappend t "   let hl = -0.3e-9"
    lappend t "   let hh = 4e-9"
    lappend t "  else"
    lappend t "   let sl = -0.3e-9 - 0.4*rcl - 0.2*rdl"
    lappend t "   let sh = 0.3e-9 + 0.2*rcl + 0.6*rdl"
    lappend t "   let hl = h0 - 0.4e-9 - 0.35*rdl"
    lappend t "   let hh = h0 + 0.3e-9 + 0.6*rcl + 0.5*rdl"
    lappend t "  end"
    lappend t "  let hz = hh"
    lappend t "  let sz = sh"
    # the setup reference (step 0) with D 2 ns or more before the edge, not at the bracket's top:
    # CLK->Q is not monotonic in the setup time (at slow, CLK and D 18.6 ps: 355 ps with D 0.2 ns
    # before, 401 ps at 0.5 ns, 407 ps from 2 ns on), so a reference at 0.5 ns made the 1.1 x
    # criterion 1.4 % stricter and the setup 10 % longer than with data far from the edge
    lappend t "  [chardeck::max sref sh 2e-9]"
    lappend t "  * test edges: CLK high long enough to cover the whole window, then low for the recovery time."
    lappend t "  * init edges (they only set Q): high as long as the delay runs' edges (the window closes and"
    lappend t "  * the chain settles), then the same recovery time low as every measured edge: the hold time"
    lappend t "  * at slow grows by about 30 ps when the test edge follows 1.5 ns instead of 2 ns of CLK low"
    lappend t "  * CLK: rising edges from e - cpr to e + cqr, falling from f - cpf to f + cqf; D edges within"
    lappend t "  * +- rd/2 of their 50 % times"
    lappend t "  [chardeck::max hc {hz + 0.2e-9} {cqr + cpf + 0.1e-9}]"
    lappend t "  let pc = hc + cqf + cpr + $recover"
    lappend t "  let hi = cqr + cpf + $high"
    lappend t "  let pi = hi + cqf + cpr + $recover"
    lappend t "  let wz = hi + cqf + 0.1e-9"
    lappend t "  let e0 = 0.2e-9 + cpr"
    lappend t "  [chardeck::max e1 {e0 + pi} {e0 + wz + sref + rd/2}]"
    lappend t "  [chardeck::max e2 {e1 + pc} {e1 - sl + rd + sz}]"
    lappend t "  [chardeck::max e3 {e2 + pi} {e2 + wz + sref + rd/2}]"
    lappend t "  [chardeck::max x {-sl + rd} {hz + rd/2}]"
    lappend t "  let fr1 = e3 + x"
    lappend t "  [chardeck::max e4 {e3 + pc} {fr1 + rd/2 + sz}]"
    lappend t "  let ff1 = e4 + wz + rd/2"
    lappend t "  [chardeck::max x {sz} {-hl + rd/2 + 0.01e-9}]"
    lappend t "  [chardeck::max e5 {e4 + pi} {ff1 + rd/2 + x}]"
    lappend t "  [chardeck::max y {hh + rd} {hz + rd/2}]"
    lappend t "  let ff2 = e5 + y"
    lappend t "  [chardeck::max e6 {e5 + pc} {ff2 + rd/2 + sz}]"
    lappend t "  let fr2 = e6 + wz + rd/2"
    lappend t "  [chardeck::max x {sz} {-hl + rd/2 + 0.01e-9}]"
    lappend t "  [chardeck::max e7 {e6 + pi} {fr2 + rd/2 + x}]"
    lappend t "  [chardeck::max y {hh + rd/2} {hz}]"
    lappend t "  let tstop = e7 + y + 0.5e-9"
    lappend t "  let e8 = tstop + cpr"
    foreach k {0 1 2 3 4 5 6} { lappend t "  let hg$k = e[expr {$k + 1}] - e$k - cqf - cpr - $recover" }
    lappend t "  let hg7 = hc"
    lappend t $ckcode $ctrial
    lappend t "  * Q check times: just before the next CLK ramp"
    foreach k {1 3 5 7} { lappend t "  let qc$k = e[expr {$k + 1}] - cpr - 5e-12" }
    foreach v {sr sf hr hf} {
        lappend t "  let ${v}lo = [expr {[string index $v 0] eq "s" ? "sl" : "hl"}]"
        lappend t "  let ${v}hi = [expr {[string index $v 0] eq "s" ? "sh" : "hh"}]"
        lappend t "  let ${v}ref = 0"
        lappend t "  let ${v}np = 0"
        lappend t "  let ${v}nf = 0"
        lappend t "  let ${v}ref_ok = 0"
    }
    lappend t "  let kk = 0"
    lappend t "  while kk < nsteps + 0.5"
    lappend t "   if kk < 0.5"
    foreach v {sr sf} { lappend t "    let ${v}x = sref" }
    foreach v {hr hf} { lappend t "    let ${v}x = ${v}hi" }
    lappend t "   else"
    foreach v {sr sf hr hf} { lappend t "    let ${v}x = (${v}lo + ${v}hi)/2" }
    lappend t "   end"
    lappend t "   let tsr = e1 - srx"
    lappend t "   let tsf = e3 - sfx"
    lappend t "   let thr = e5 + hrx"
    lappend t "   let thf = e7 + hfx"
    lappend t $dcode $dtrial
    lappend t [chardeck::tran $step "   "]
    # test name, edge, Q direction, expected final level, check time
    foreach {v e dir lvl qc} {sr e1 rise vdd qc1 sf e3 fall zero qc3 hr e5 fall zero qc5 hf e7 rise vdd qc7} {
        lappend t "   let ${v}t = -1"
        lappend t "   let ${v}t2 = -1"
        lappend t "   meas tran ${v}t when v(q)=\$&half $dir=1 from=\$&${e}_a to=\$&$qc"
        lappend t "   meas tran ${v}t2 when v(q)=\$&half cross=2 from=\$&${e}_a to=\$&$qc"
        lappend t "   let ${v}q = -1"
        lappend t "   meas tran ${v}q find v(q) at=\$&$qc"
        lappend t "   let ${v}d = ${v}t - $e"
        lappend t "   let ${v}ok = 0"
        lappend t "   if ${v}t > 0"
        lappend t "    if ${v}t2 < 0"
        lappend t "     if abs(${v}q - $lvl) < 0.1*vdd"
        lappend t "      let ${v}ok = 1"
        lappend t "     end"
        lappend t "    end"
        lappend t "   end"
        lappend t "   if kk < 0.5"
        lappend t "    let ${v}ref = ${v}d"
        lappend t "    let ${v}ref_ok = ${v}ok"
        lappend t "   else"
        lappend t "    if ${v}d > 1.1*${v}ref"
        lappend t "     let ${v}ok = 0"
        lappend t "    end"
        lappend t "    if ${v}ok > 0.5"
        lappend t "     let ${v}hi = ${v}x"
        lappend t "     let ${v}np = ${v}np + 1"
        lappend t "    else"
        lappend t "     let ${v}lo = ${v}x"
        lappend t "     let ${v}nf = ${v}nf + 1"
        lappend t "    end"
        lappend t "   end"
    }
    lappend t "   destroy all"
    lappend t "   let kk = kk + 1"
    lappend t "  end"
    lappend t "  if ii + jj < 0.5"
    lappend t "   [chardeck::max h0 hrhi hfhi]"
    lappend t "  end"
    lappend t "  if hrhi > hzmax"
    lappend t "   let hzmax = hrhi"
    lappend t "  end"
    lappend t "  if hfhi > hzmax"
    lappend t "   let hzmax = hfhi"
    lappend t "  end"
    set r "  echo RES cons \$&ii \$&jj"
    foreach v {sr sf hr hf} {
        append r " ${v} \$&${v}hi ${v}_lo \$&${v}lo ${v}_ref \$&${v}ref ${v}_refok \$&${v}ref_ok ${v}_npass \$&${v}np ${v}_nfail \$&${v}nf"
    }
    append r " cslew \$cslew dslew \$dslew tstop \$&tstop"
    lappend t $r
    lappend t "  let jj = jj + 1"
    lappend t " end"
    lappend t " let ii = ii + 1"
    lappend t "end"
    return [join $t \n]
}

# --- minimum pulse width, CLK high and low, per CLK transition (constraint index) ------------
# e0 init Q=0 (D=0); D rises after its window; e1 = a high pulse of width wh, Q must rise.
# e2 init Q=1 (D=1); D falls while CLK is still high (window closed); CLK falls and stays low for
# wl, then rises (e3): Q must fall. Same criterion as setup/hold: Q reaches the right rail (within
# 10 % of VDD before the next edge / the end), its first 50 % crossing within 1.1 x the reference
# CLK->Q (step 0: long pulses), no second crossing. A short low pulse leaves the delayed clock
# unrecovered, which first slows CLK->Q (up to 3x at slow) and only then stops the capture: a
# capture-only criterion would accept clocks on which the delay tables do not hold.
# The bisection runs on the nominal width (50 % of the rising edge to 50 % of the falling edge);
# a pulse narrower than its edges is their superposition (it may not reach VDD), and the result
# is the width at 50 % that the pin saw in the last passing trial; a trial whose pulse does not
# cross 50 % counts as failing (it has no width at 50 %). Fail ends: no pulse (width 0).
proc chardeck::mpw_block {cis cl step dslew vdd} {
    variable recover
    set t {}
    lappend t "* ===== minimum pulse width ====="
    lappend t "alter cl = $cl"
    lassign [chardeck::clk_points {e0 h0 e1 whx e2 h2 e3 h3}] ckcode rises falls
    # driver-shaped edges throughout (with 3-point initialising edges the long-pulse reference of
    # the low pulse did not capture at the largest CLK transition)
    lassign [chardeck::pin mpc ck $rises $falls cs $vdd] cset ctrial
    lassign [chardeck::d_points {fr1 vdd ff1 zero}] dcode rises falls
    lassign [chardeck::pin mpd d [chardeck::coarse $rises {0}] [chardeck::coarse $falls {0}] ds $vdd] dset dtrial
    lappend t $cset $dset
    lappend t "let ds = $dslew"
    lappend t "let rd = 2*hw*ds"
    lappend t "let ii = 0"
    lappend t "foreach cslew $cis"
    lappend t " let cs = \$cslew"
    lappend t " let rc = 2*hw*cs"
    lappend t [chardeck::extents cs]
    lappend t " let hz = hzmax + 0.3e-9"
    lappend t " * fail ends: no pulse at all (the two edges of a narrow pulse superpose)"
    lappend t " let whlo = 0"
    lappend t " let whhi = rc + hz + 0.3e-9"
    lappend t " let wllo = 0"
    lappend t " let wlhi = rc + $recover + 1e-9"
    lappend t " let whw = -1"
    lappend t " let wlw = -1"
    lappend t " let whnf = 0"
    lappend t " let wlnf = 0"
    lappend t " let whref = 0"
    lappend t " let wlref = 0"
    lappend t " let whrefok = 0"
    lappend t " let wlrefok = 0"
    lappend t " let kk = 0"
    lappend t " while kk < nsteps + 0.5"
    lappend t "  if kk < 0.5"
    lappend t "   let whx = whhi"
    lappend t "   let wlx = wlhi"
    lappend t "  else"
    lappend t "   let whx = (whlo + whhi)/2"
    lappend t "   let wlx = (wllo + wlhi)/2"
    lappend t "  end"
    lappend t "  let e0 = 0.2e-9 + rc/2"
    lappend t "  [chardeck::max h0 {hz + rd + 0.5e-9} {rc + 0.1e-9}]"
    lappend t "  let fr1 = e0 + hz + rd/2"
    lappend t "  let e1 = e0 + h0 + rc + $recover"
    lappend t "  let e2 = e1 + whhi + rc + $recover"
    lappend t "  let ff1 = e2 + hz + rd/2"
    lappend t "  [chardeck::max h2 {hz + rd + 0.5e-9} {rc + 0.1e-9}]"
    lappend t "  let e3 = e2 + h2 + wlx"
    lappend t "  let h3 = hz + rc + 0.5e-9"
    lappend t "  let tstop = e3 + h3 - rc/2"
    lappend t "  let wf2 = e2 + h2 - rc/2"
    lappend t "  let qc3 = tstop - 5e-12"
    lappend t $ckcode $ctrial $dcode $dtrial
    lappend t [chardeck::tran $step "  "]
    lappend t "  * the pulse widths at 50 % as the pin sees them (-1: the pulse did not cross 50 %)"
    lappend t "  let whm = -1"
    lappend t "  let wlm = -1"
    lappend t "  meas tran whm trig v(ck) val=\$&half rise=1 td=\$&e1_a targ v(ck) val=\$&half fall=1 td=\$&e1_a"
    lappend t "  meas tran wlm trig v(ck) val=\$&half fall=1 td=\$&wf2 targ v(ck) val=\$&half rise=1 td=\$&wf2"
    lappend t "  let qc2 = e2 - cpr - 5e-12"
    foreach {v e dir lvl qc} {wh e1 rise vdd qc2 wl e3 fall zero qc3} {
        lappend t "  let ${v}t = -1"
        lappend t "  let ${v}t2 = -1"
        lappend t "  meas tran ${v}t when v(q)=\$&half $dir=1 from=\$&${e}_a to=\$&$qc"
        lappend t "  meas tran ${v}t2 when v(q)=\$&half cross=2 from=\$&${e}_a to=\$&$qc"
        lappend t "  let ${v}q = -1"
        lappend t "  meas tran ${v}q find v(q) at=\$&$qc"
        # CLK->Q from the rising edge's 50 % crossing as the pin saw it: the edges of a narrow pulse
        # superpose and move that crossing off its nominal time (after a narrow low pulse the rise
        # crosses 50 % early, which hid a 20 % push-out at fast)
        lappend t "  let ${v}ck = 1"
        lappend t "  meas tran ${v}ck when v(ck)=\$&half rise=1 from=\$&${e}_a to=\$&$qc"
        lappend t "  let ${v}d = ${v}t - ${v}ck"
        lappend t "  let ${v}ok = 0"
        lappend t "  if ${v}t > 0"
        lappend t "   if ${v}t2 < 0"
        lappend t "    if abs(${v}q - $lvl) < 0.1*vdd"
        lappend t "     let ${v}ok = 1"
        lappend t "    end"
        lappend t "   end"
        lappend t "  end"
        lappend t "  if kk < 0.5"
        lappend t "   let ${v}ref = ${v}d"
        lappend t "   let ${v}refok = ${v}ok"
        lappend t "   let ${v}w = ${v}m"
        lappend t "  else"
        lappend t "   if ${v}d > 1.1*${v}ref"
        lappend t "    let ${v}ok = 0"
        lappend t "   end"
        # a dip whose edges superpose short of 50 % has no width at 50 %: it counts as failing
        # (the cell may still respond to it; the result is then the narrowest pulse crossing 50 %)
        lappend t "   if ${v}m < 0"
        lappend t "    let ${v}ok = 0"
        lappend t "   end"
        lappend t "   if ${v}ok > 0.5"
        lappend t "    let ${v}hi = ${v}x"
        lappend t "    let ${v}w = ${v}m"
        lappend t "   else"
        lappend t "    let ${v}lo = ${v}x"
        lappend t "    let ${v}nf = ${v}nf + 1"
        lappend t "   end"
        lappend t "  end"
    }
    lappend t "  destroy all"
    lappend t "  let kk = kk + 1"
    lappend t " end"
    lappend t " echo RES mpw \$&ii 0 high \$&whw high_nominal \$&whhi low \$&wlw low_nominal \$&wlhi high_nfail \$&whnf high_ref \$&whref high_refok \$&whrefok low_nfail \$&wlnf low_ref \$&wlref low_refok \$&wlrefok ramp \$&rc cslew \$cslew"
    lappend t " let ii = ii + 1"
    lappend t "end"
    return [join $t \n]
}


# --- D pin charge per state: D pulses with CLK low and high (window closed), Q = 0 and 1 -------
# One run per delay index_1 (CLK and D at that transition), smallest load. Edge c0 captures
# Q = 0 (D = 0); in its high phase, once the window has closed (hzmax, the longest hold found,
# + 0.3 ns), a D pulse rise/fall [CLK high, Q=0]; CLK falls; a D pulse [CLK low, Q=0]; D rises;
# edge c1 captures Q = 1; a D pulse fall/rise in its high phase [CLK high, Q=1]; CLK falls; a D
# pulse fall/rise [CLK low, Q=1]. Each D edge's window runs from its start to the start of the next
# edge of D or CLK (0.3 ns after it ended). Q is checked before c1 (0) and at the end (1).
proc chardeck::dcap_block {d1s cl step vdd} {
    variable recover
    set t {}
    lappend t "* ===== D pin charge per state ====="
    lappend t "alter cl = $cl"
    lassign [chardeck::pin dcc ck {c0 c1} {g0 g1} sc $vdd] cset ctrial
    lassign [chardeck::pin dcd d {p1r p2r p3r p4r p5r} {p1f p2f p4f p5f} sc $vdd] dset dtrial
    lappend t $cset $dset
    lappend t "let ii = 0"
    lappend t "foreach slew $d1s"
    lappend t " let sc = \$slew"
    lappend t [chardeck::extents sc]
    lappend t " [chardeck::max hz {hzmax + 0.3e-9} cqr]"
    lappend t " let c0 = 0.2e-9 + cpr"
    lappend t " let a1r = c0 + hz" " let p1r = a1r + cpr"
    lappend t " let a1f = p1r + cqr + 0.3e-9" " let p1f = a1f + cpf"
    lappend t " let g0a = p1f + cqf + 0.3e-9" " let g0 = g0a + cpf"
    lappend t " let a2r = g0 + cqf + 0.3e-9" " let p2r = a2r + cpr"
    lappend t " let a2f = p2r + cqr + 0.3e-9" " let p2f = a2f + cpf"
    lappend t " let a3r = p2f + cqf + 0.3e-9" " let p3r = a3r + cpr"
    lappend t " let c1a = p3r + cqr + $recover" " let c1 = c1a + cpr"
    lappend t " let a4f = c1 + hz" " let p4f = a4f + cpf"
    lappend t " let a4r = p4f + cqf + 0.3e-9" " let p4r = a4r + cpr"
    lappend t " let g1a = p4r + cqr + 0.3e-9" " let g1 = g1a + cpf"
    lappend t " let a5f = g1 + cqf + 0.3e-9" " let p5f = a5f + cpf"
    lappend t " let a5r = p5f + cqf + 0.3e-9" " let p5r = a5r + cpr"
    lappend t " let tstop = p5r + cqr + 0.3e-9"
    lappend t $ctrial $dtrial
    lappend t [chardeck::tran $step " "]
    foreach v {dh0r dh0f dl0r dl0f dh1f dh1r dl1f dl1r qa qb} { lappend t " let $v = -1" }
    foreach {v from to} {dh0r a1r a1f dh0f a1f g0a dl0r a2r a2f dl0f a2f a3r dh1f a4f a4r dh1r a4r g1a dl1f a5f a5r dl1r a5r tstop} {
        lappend t " meas tran $v integ i(vd) from=\$&$from to=\$&$to"
    }
    # Q at the end is read 50 ps before the stop time: a `find at` on the very last point can miss
    lappend t " let qbt = tstop - 0.05e-9"
    lappend t " meas tran qa find v(q) at=\$&c1a" " meas tran qb find v(q) at=\$&qbt"
    lappend t " echo RES dcap \$&ii 0 rise_ck1_q0 \$&dh0r fall_ck1_q0 \$&dh0f rise_ck0_q0 \$&dl0r fall_ck0_q0 \$&dl0f fall_ck1_q1 \$&dh1f rise_ck1_q1 \$&dh1r fall_ck0_q1 \$&dl1f rise_ck0_q1 \$&dl1r q_before \$&qa q_after \$&qb slew \$slew"
    lappend t " destroy all"
    lappend t " let ii = ii + 1"
    lappend t "end"
    return [join $t \n]
}

# --- leakage of the 8 static states (CLK, D, Q) ------------------------------------------------
# One run: edges and D changes set each state, which is then held 30 us (the footer's virtual
# ground settles in about 20 us after the clock stops); the leakage is the mean supply current over
# the last 5 us of the hold, checked against the 5 us before. Gear integration with a large
# maximum step: the trapezoidal rule rings on the long flat stretches. The times are written by
# Tcl in full precision: the control language's $& substitution keeps 6 digits only, too few for
# a 0.1 ns ramp at 200 us.
proc chardeck::leak_block {vdd} {
    set t {}
    lappend t "* ===== leakage ====="
    lappend t "alter cl = 1e-15"
    lappend t "option method=gear"
    set rc 0.1e-9
    set hold 30e-6
    # {event CLK D Q} after each step
    set seq {
        {ckup 1 0 0} {dup 1 1 0} {ckdn 0 1 0} {ddn 0 0 0}
        {dup_ckup 1 1 1} {ddn 1 0 1} {ckdn 0 0 1} {dup 0 1 1}
    }
    set ck {0 0}; set d {0 0}
    set tt 1e-9
    set n 0
    set meas {}
    foreach s $seq {
        lassign $s ev c dd q
        set from [expr {$c ? 0 : $vdd}]; set to [expr {$c ? $vdd : 0}]
        set dfrom [expr {$dd ? 0 : $vdd}]; set dto [expr {$dd ? $vdd : 0}]
        switch $ev {
            dup_ckup {
                # D up first, CLK rises 2 ns later: captures Q = 1
                lappend d $tt $dfrom [expr {$tt + $rc}] $dto
                set tt [expr {$tt + 2e-9}]
                lappend ck $tt $from [expr {$tt + $rc}] $to
            }
            ckup - ckdn { lappend ck $tt $from [expr {$tt + $rc}] $to }
            default     { lappend d $tt $dfrom [expr {$tt + $rc}] $dto }
        }
        set te [expr {$tt + $hold}]
        lappend meas [format {meas tran la%d avg i(vddc) from=%.12g to=%.12g} $n [expr {$te - 5e-6}] $te]
        lappend meas [format {meas tran lb%d avg i(vddc) from=%.12g to=%.12g} $n [expr {$te - 10e-6}] [expr {$te - 5e-6}]]
        lappend meas [format {meas tran lq%d find v(q) at=%.12g} $n $te]
        lappend meas "echo RES leak $n 0 clk $c d $dd q $q i_last \$&la$n i_prev \$&lb$n q_v \$&lq$n"
        set tt $te
        incr n
    }
    lappend t "* static states: linear 0.1 ns steps on the pin-side sources, the staircases parked at 0"
    lappend t "alter @vckr\[pwl\] = \[ 0 0 1 0 \]" "alter @vdr\[pwl\] = \[ 0 0 1 0 \]"
    lappend t "alter @vck\[pwl\] = \[ [lmap x $ck {format %.12g $x}] \]"
    lappend t "alter @vd\[pwl\] = \[ [lmap x $d {format %.12g $x}] \]"
    lappend t [format {tran 1e-9 %.12g 0 2e-6} [expr {$tt + 1e-9}]]
    lappend t {*}$meas
    lappend t "destroy all"
    lappend t "option method=trap"
    return [join $t \n]
}
