# Characterisation driver: one ngspice session per cell and corner (at most --jobs at once), each
# running the deck of flow/lib/chardeck.tcl; results to build/cells/<cell>/char/<corner>.json.
#   tclsh flow/char.tcl [--corners "typ slow fast"] [--netlist file | --view pex|sch] [--steps 9] <cells>
# Units in the JSON: ns, pF, pJ (energy per event), pW (leakage), V, C. Tables are lists of rows:
# row i = index_1 (input / related transition), column j = index_2 (load / constrained transition).
package require cmdline
package require json::write
package require md5
source [file join [file dirname [info script]] lib extraction.tcl]
source [file join [file dirname [info script]] lib chardeck.tcl]

set opts {
    {corners.arg ""   "corners from spec/corners.tcl (default: the spec's characterised corners)"}
    {netlist.arg ""   "netlist to characterise (one cell only); default: the --view netlist"}
    {view.arg    pex  "pex (extracted R+C, default) or sch (pre-layout, from the CDL)"}
    {steps.arg   9    "bisection steps per constraint (a count, not a tolerance)"}
    {jobs.arg    0    "ngspice sessions at once (0: nproc; each session is one thread)"}
    {out.arg     ""   "output folder (default build/cells/<cell>/char)"}
    {reuse            "do not simulate: re-read the last session's log (same deck)"}
    {blocks.arg  ""   "development only: a subset of the runs (delay cons mpw dcap leak)"}
}
set usage "char.tcl \[options] cells..."
if {[catch {array set o [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
set cells $argv
if {![llength $cells]} { wl::die "usage: $usage" }
if {$o(netlist) ne "" && [llength $cells] != 1} { wl::die "--netlist takes exactly one cell" }
if {$o(view) ni {pex sch}} { wl::die "--view is pex or sch" }
if {![string is integer -strict $o(jobs)] || $o(jobs) < 0} { wl::die "--jobs: a count >= 0 (0: nproc)" }
if {$o(jobs) == 0 || $o(jobs) > [exec nproc]} { set o(jobs) [exec nproc] }
if {![string is integer -strict $o(steps)] || $o(steps) < 4} { wl::die "--steps: an integer >= 4" }
wl::kit
set spec [wl::spec]
if {$o(corners) eq ""} { set o(corners) [dict get $spec characterised] }
foreach c $o(corners) { wl::corner $c }
set blocks [expr {$o(blocks) eq "" ? {} : [list blocks $o(blocks)]}]

# bench node of each port of the cell's subcircuit, from its pins in cell.tcl
proc bench_ports {cellname netlist} {
    set c [wl::cell $cellname]
    set ff [dict get $c ff]
    set txt [string map {"\n+" " "} [wl::readfile $netlist]]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cellname\\s+(\[^\\n\]*)$" $txt -> ports]} {
        wl::die "char: no .subckt $cellname in $netlist"
    }
    set out {}
    foreach p $ports {
        if {[string match *=* $p]} break
        set a ""
        foreach {pin pa} [dict get $c pins] { if {[string equal -nocase $pin $p]} { set a $pa; set p $pin } }
        if {$a eq ""} { wl::die "char: port $p of $netlist is not a pin of $cellname" }
        if {$p eq [dict get $ff clocked_on]} {
            lappend out ck
        } elseif {$p eq [dict get $ff next_state]} {
            lappend out d
        } elseif {[dict exists $a function]} {
            lappend out q
        } elseif {[dict get $a use] eq "power"} {
            lappend out vddc
        } elseif {[dict get $a use] eq "ground"} {
            lappend out 0
        } else {
            wl::die "char: do not know how to drive pin $p"
        }
    }
    return $out
}

proc netlist_of {cellname} {
    global o
    if {$o(netlist) ne ""} { set f [file normalize $o(netlist)] } \
    elseif {$o(view) eq "sch"} { set f [wl::schematic_netlist $cellname] } \
    else { set f [wl::view $cellname pex] }
    if {![file exists $f]} { wl::die "char: no netlist $f (run the export first, or --view sch)" }
    return $f
}

# ---- run the sessions, at most $o(jobs) at once ----
set jobs {}
foreach cellname $cells {
    set nl [netlist_of $cellname]
    set outdir [expr {$o(out) ne "" ? [file normalize $o(out)] : [wl::view $cellname char]}]
    foreach corner $o(corners) {
        set cd [wl::corner $corner]
        set dir [wl::spicedir [file join $outdir $corner]]
        # the session reads a copy: a re-export during the run cannot mix two netlists
        if {!$o(reuse)} { file copy -force $nl [file join $dir netlist.spice] }
        set deck [chardeck::deck [dict create cell $cellname corner $corner netlist [file join $dir netlist.spice] \
            ports [bench_ports $cellname $nl] vdd [dict get $cd vdd] temp [dict get $cd temp] \
            models [dict get $cd models] steps $o(steps) liberty [dict get $spec liberty] \
            driverfile [chardeck::driver_file [file join $dir driver.spice]] {*}$blocks]]
        if {$o(reuse)} {
            if {![file exists [file join $dir char.log]] || [wl::readfile [file join $dir char.sp]] ne $deck} {
                wl::die "char: --reuse needs the log of the same deck in $dir"
            }
        } else {
            wl::writefile [file join $dir char.sp] $deck
        }
        lappend jobs [list $cellname $corner $dir $nl $outdir]
    }
}

array set started {}
array set elapsed {}
set running 0
set queue [expr {$o(reuse) ? {} : $jobs}]
if {$o(reuse)} {
    foreach job $jobs {
        lassign $job cellname corner dir
        set rt [file join $dir runtime.txt]
        set elapsed($cellname/$corner) [expr {[file exists $rt] ? [string trim [wl::readfile $rt]] : "?"}]
    }
}
array set logfh {}
proc done {key chan} {
    global running elapsed started logfh
    puts -nonewline $logfh($key) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    catch {close $chan}
    close $logfh($key)
    set elapsed($key) [expr {([clock milliseconds] - $started($key)) / 1000.0}]
    puts "char: $key finished in $elapsed($key) s"
    flush stdout
    incr running -1
    set ::tick 1
}
while {[llength $queue] || $running} {
    while {$running < $o(jobs) && [llength $queue]} {
        lassign [lindex $queue 0] cellname corner dir
        set queue [lrange $queue 1 end]
        set key $cellname/$corner
        set old [pwd]; cd $dir
        set started($key) [clock milliseconds]
        set logfh($key) [open char.log w]
        set chan [open "|ngspice -b char.sp 2>@1" r]
        cd $old
        fconfigure $chan -blocking 0
        fileevent $chan readable [list done $key $chan]
        incr running
        puts "char: $key started ($dir)"
        flush stdout
    }
    vwait ::tick
}

# ---- parse and write the JSON ----
proc res_lines {log} {
    set out {}
    foreach l [split [wl::readfile $log] \n] {
        if {[regexp {^RES (\S+) (\S+) (\S+) ?(.*)$} $l -> kind i j kv]} {
            set i [expr {int($i)}]; set j [expr {int($j)}]
            lappend out [list $kind $i $j $kv]
        }
    }
    return $out
}
proc num {x} { return [format %.6g $x] }
proc jarr {l} { return [json::write array {*}[lmap x $l {num $x}]] }
proc jtable {rows} { return [json::write array {*}[lmap r $rows {jarr $r}]] }
proc jstr {s} { return [json::write string $s] }

set failed 0
foreach job $jobs {
    lassign $job cellname corner dir nl outdir
    set key $cellname/$corner
    set cd [wl::corner $corner]
    set vdd [dict get $cd vdd]
    set errors {}
    set notes {}
    set res [res_lines [file join $dir char.log]]
    if {![llength [lsearch -all -index 0 $res done]]} {
        lappend errors "ngspice did not finish the deck (see [file join $dir char.log])"
    }
    if {[llength [set ab [lsearch -all -inline -index 0 $res aborted]]]} {
        lappend errors "[llength $ab] transient(s) aborted even at half the maximum step (see [file join $dir char.log])"
    }
    set lib [dict get $spec liberty]
    set n1 [llength [dict get $lib delay_index_1]]; set n2 [llength [dict get $lib delay_index_2]]
    set nc [llength [dict get $lib constraint_index]]
    array unset D; array unset C; array unset M; array unset L; array unset S; array unset V; array unset DC
    foreach r $res {
        lassign $r kind i j kv
        switch $kind {
            delay { set D($i,$j) $kv }
            cons  { set C($i,$j) $kv }
            mpw   { set M($i) $kv }
            leak  { set L($i) $kv }
            driver { set V(driver) $kv }
            shape { set S($i) $kv }
            dcap  { set DC($i) $kv }
        }
    }
    # leakage
    set leak {}
    set sum 0.0; set n 0
    foreach i [lsort -integer [array names L]] {
        set x $L($i)
        set p [expr {-$vdd * [dict get $x i_last] * 1e12}]
        set pp [expr {-$vdd * [dict get $x i_prev] * 1e12}]
        if {abs($p - $pp) > 0.02 * abs($p)} { lappend errors "leakage state $i not settled ($pp -> $p pW)" }
        if {abs([dict get $x q_v] - $vdd * [dict get $x q]) > 0.1 * $vdd} { lappend errors "leakage state $i: Q is not [dict get $x q]" }
        lappend leak [json::write object clk [dict get $x clk] d [dict get $x d] q [dict get $x q] pw [num $p]]
        set sum [expr {$sum + $p}]; incr n
    }
    if {$n != 8} { lappend errors "leakage: $n states measured, 8 expected" }
    set ltot [expr {$n ? $sum / $n : 0}]
    # driver waveform (normalised shape of the kit buffer's output edges)
    set shape {}
    if {[info exists V(driver)]} {
        set drv $V(driver)
        set pts {}
        foreach j [lsort -integer [array names S]] { lappend pts [dict get $S($j) rise_t] [dict get $S($j) rise_v] [dict get $S($j) fall_t] [dict get $S($j) fall_v] }
        set shape [json::write object driver [jstr "$chardeck::driver, [format %g [expr {$chardeck::drv_cap * 1e15}]] fF load, [format %g [expr {$chardeck::drv_in_ramp * 1e12}]] ps input ramp"] \
            rise_2080_ns [num [expr {[dict get $drv rise_2080] * 1e9}]] fall_2080_ns [num [expr {[dict get $drv fall_2080] * 1e9}]] \
            points [llength [array names S]] \
            rise_t [jarr [lmap {a b c d} $pts {set a}]] rise_v [jarr [lmap {a b c d} $pts {set b}]] \
            fall_t [jarr [lmap {a b c d} $pts {set c}]] fall_v [jarr [lmap {a b c d} $pts {set d}]]]
        if {[llength [array names S]] != $chardeck::npts} { lappend errors "driver waveform: [llength [array names S]] points, $chardeck::npts expected" }
    } else {
        lappend errors "no driver waveform measured"
    }
    # delay and power tables
    set tab {}
    foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set tab $k {} }
    set ckpow_r {}; set ckpow_f {}; set dpow_r {}; set dpow_f {}
    set cap {}
    set d2 [dict get $lib delay_index_2]
    for {set i 0} {$i < $n1} {incr i} {
        if {![info exists D($i,0)]} { lappend errors "delay run $i,0 missing"; continue }
        set z $D($i,0)
        foreach k {chg_nc1 chg_nc0 chg_ckf0 chg_ckf1 chg_drise chg_dfall pin_d_rise pin_d_fall pin_ck_rise1 pin_ck_rise0 pin_ck_cap1 pin_ck_cap0 pin_ck_fall0 pin_ck_fall1} {
            if {[dict get $z $k] == -1} { lappend errors "delay run $i,0: $k not measured" }
        }
        # energies in pJ from supply charge (C): E = -VDD * Q. The CLK pin's energies are internal
        # energies: the leakage over their windows (mean of the 8 states, pW x s) is subtracted, so
        # rise + fall = the energy of a whole idle period less its leakage. The other energies are
        # differences of equal windows (the leakage cancels).
        set enc [expr {-$vdd * ([dict get $z chg_nc1] + [dict get $z chg_nc0]) / 2 * 1e12}]
        lappend ckpow_r [expr {$enc - $ltot * [dict get $z win_rise]}]
        lappend ckpow_f [expr {-$vdd * ([dict get $z chg_ckf0] + [dict get $z chg_ckf1]) / 2 * 1e12 - $ltot * [dict get $z win_fall]}]
        lappend dpow_r [expr {-$vdd * [dict get $z chg_drise] * 1e12}]
        lappend dpow_f [expr {-$vdd * [dict get $z chg_dfall] * 1e12}]
        # pin capacitance (pF) = charge delivered by the input source / VDD
        # CLK: rising edges without a change (stored Q = 1, 0), capturing edges (Q rises: capture1,
        # Q falls: capture0), falling edges (Q = 0, 1); D: slot edges with CLK low (rise Q = 0,
        # fall Q = 1; the per-state worst case comes from the dcap runs below)
        foreach {k q} {d_slot_rise_q0 pin_d_rise d_slot_fall_q1 pin_d_fall ck_rise_q1 pin_ck_rise1 ck_rise_q0 pin_ck_rise0 ck_rise_capture1 pin_ck_cap1 ck_rise_capture0 pin_ck_cap0 ck_fall_q0 pin_ck_fall0 ck_fall_q1 pin_ck_fall1} {
            dict lappend cap $k [expr {abs([dict get $z $q]) / $vdd * 1e12}]
        }
        set rows {}
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($k) {} }
        for {set j 0} {$j < $n2} {incr j} {
            if {![info exists D($i,$j)]} { lappend errors "delay run $i,$j missing"; continue }
            set x $D($i,$j)
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                set v [dict get $x $k]
                if {$v <= 0} { lappend errors "delay run $i,$j: $k not measured" }
                lappend row($k) [expr {$v * 1e9}]
            }
            if {[dict get $x q_hi] < 0.98 * $vdd || [dict get $x q_lo] > 0.02 * $vdd} {
                lappend errors "delay run $i,$j: Q not settled before the CLK falls (q_hi [dict get $x q_hi], q_lo [dict get $x q_lo])"
            }
            set cl [expr {[lindex $d2 $j] * 1e-12}]
            # internal energy: supply energy of the edge minus the no-change clock edge; for Q rising
            # also minus the energy delivered to the load (CL VDD^2; the power tool adds CV^2/2 per
            # output transition as switching power)
            lappend row(rise_power) [expr {-$vdd * [dict get $x chg_rise] * 1e12 - $enc - $cl * $vdd * $vdd * 1e12}]
            lappend row(fall_power) [expr {-$vdd * [dict get $x chg_fall] * 1e12 - $enc}]
        }
        foreach k [dict keys $tab] { dict lappend tab $k $row($k) }
    }
    # D pin charge per state (dcap runs): CLK low / high (window closed) x stored Q 0 / 1
    set dstates {rise_ck0_q0 rise_ck0_q1 rise_ck1_q0 rise_ck1_q1 fall_ck0_q0 fall_ck0_q1 fall_ck1_q0 fall_ck1_q1}
    for {set i 0} {$i < $n1} {incr i} {
        if {![info exists DC($i)]} { lappend errors "dcap run $i missing"; continue }
        set x $DC($i)
        if {[dict get $x q_before] > 0.1 * $vdd || [dict get $x q_after] < 0.9 * $vdd} {
            lappend errors "dcap run $i: Q disturbed by the D pulses (Q [dict get $x q_before] before the capture of 1, [dict get $x q_after] at the end)"
        }
        set mr 0; set mf 0
        foreach k $dstates {
            if {[dict get $x $k] == -1} { lappend errors "dcap run $i: $k not measured" }
            set c [expr {abs([dict get $x $k]) / $vdd * 1e12}]
            dict lappend cap d_$k $c
            if {[string match rise* $k]} { set mr [expr {max($mr, $c)}] } else { set mf [expr {max($mf, $c)}] }
        }
        dict lappend cap d_rise $mr
        dict lappend cap d_fall $mf
    }
    # constraints
    set ct {}
    foreach k {setup_rise setup_fall hold_rise hold_fall} { dict set ct $k {} }
    set cref {}
    for {set i 0} {$i < $nc} {incr i} {
        foreach k [dict keys $ct] { set row($k) {} }
        for {set j 0} {$j < $nc} {incr j} {
            if {![info exists C($i,$j)]} { lappend errors "constraint run $i,$j missing"; continue }
            set x $C($i,$j)
            foreach {k v} {setup_rise sr setup_fall sf hold_rise hr hold_fall hf} {
                lappend row($k) [expr {[dict get $x $v] * 1e9}]
                if {[dict get $x ${v}_refok] < 0.5} { lappend errors "constraint $i,$j $k: the reference (pass end) failed" }
                if {[dict get $x ${v}_npass] < 1 || [dict get $x ${v}_nfail] < 1} {
                    lappend errors "constraint $i,$j $k: bracket never crossed (pass [dict get $x ${v}_npass], fail [dict get $x ${v}_nfail])"
                }
                dict lappend cref $k [expr {[dict get $x ${v}_ref] * 1e9}]
            }
        }
        foreach k [dict keys $ct] { dict lappend ct $k $row($k) }
    }
    # minimum pulse width
    set mpw_h {}; set mpw_l {}
    for {set i 0} {$i < $nc} {incr i} {
        if {![info exists M($i)]} { lappend errors "mpw run $i missing"; continue }
        set x $M($i)
        foreach k {high low} {
            if {[dict get $x ${k}_refok] < 0.5} { lappend errors "mpw $i $k: the long-pulse reference did not capture" }
        }
        foreach {k l} {high mpw_h low mpw_l} {
            lappend $l [expr {[dict get $x $k] * 1e9}]
            if {[dict get $x ${k}_nfail] < 1} {
                lappend errors "min_pulse_width $k at CLK transition index $i: no failing width found"
            }
            if {[dict get $x $k] <= 0} { lappend errors "min_pulse_width $k at CLK transition index $i: the passing pulse's width at 50 % was not measured" }
        }
    }
    set capj {}
    dict for {k v} $cap { lappend capj $k [jarr $v] }
    set json [json::write object \
        cell [jstr $cellname] corner [jstr $corner] models [jstr [dict get $cd models]] \
        vdd [num $vdd] temp [num [dict get $cd temp]] netlist [jstr $nl] \
        netlist_md5 [jstr [string tolower [md5::md5 -hex -file [file join $dir netlist.spice]]]] \
        extraction [jstr [join [wl::netlist_extraction [file join $dir netlist.spice]] " recipe "]] \
        bench [json::write object \
            stimulus [jstr "driver-shaped edges: the output waveform of a kit $chardeck::driver driving [format %g [expr {$chardeck::drv_cap * 1e15}]] fF (same corner, simulated in the session), normalised and scaled in time so that its 20-80 % transition equals the index ($chardeck::npts points per edge, 0.2 % to 99.5 % of the swing); narrow pulses are the superposition of their two edges"] \
            driver_waveform $shape \
            thresholds [jstr "delay 50 %, transition 20-80 %"] \
            bisection_steps $o(steps) \
            constraint_load_pf [num [lindex $d2 $chardeck::cons_load_index]] \
            constraint_criterion [jstr "Q reaches the captured value, first 50 % crossing within 1.1 x the reference CLK->Q (D far from the edge), no second crossing, Q within 10 % VDD of the rail before the next edge"] \
            mpw_criterion [jstr "as setup/hold: Q correct and its CLK->Q within 1.1 x the reference with long pulses (a short low pulse leaves the delayed clock unrecovered: CLK->Q grows long before capture fails); a pulse narrower than its edges is their superposition; the width is the 50 % width the pin saw in the last passing trial"] \
            clk_low_before_edges_ns [num [expr {$chardeck::recover * 1e9}]] \
            clk_high_ns [num [expr {$chardeck::high * 1e9}]] \
            energy [jstr "internal energy from the cell's supply: CLK rise = high phase of a no-change edge (CLK flat high [expr {$chardeck::high * 1e9}] ns + 15 ns/pF of load after the edge: the clock chain has settled); CLK fall = the whole low phase of a period without a D change (flat low at least [expr {$chardeck::low * 1e9}] ns + a D slot); both less the mean leakage over their windows, so CLK rise + fall = one idle clock period less leakage; CLK->Q arcs = high phase of the edge minus the no-change rising edge, and minus CL*VDD^2 for Q rising; D = its slot (CLK low) minus the same slot without a D change"] \
            capacitance [jstr "charge drawn from the pin's source over the edge / VDD. CLK: rising edges that keep Q (Q = 0, 1) and that capture (Q rises, falls), falling edges (Q = 0, 1); the Liberty gives the worst case of each direction. D: edges with CLK low and with CLK high after the window closed, stored Q = 0 and 1; the Liberty gives the worst case of each direction"]] \
        index [json::write object \
            delay_index_1 [jarr [dict get $lib delay_index_1]] delay_index_2 [jarr $d2] \
            constraint_index [jarr [dict get $lib constraint_index]]] \
        delay [json::write object {*}[concat {*}[lmap k {cell_rise cell_fall rise_transition fall_transition} {list $k [jtable [dict get $tab $k]]}]]] \
        power [json::write object \
            clk_q_rise [jtable [dict get $tab rise_power]] clk_q_fall [jtable [dict get $tab fall_power]] \
            clk_rise [jarr $ckpow_r] clk_fall [jarr $ckpow_f] d_rise [jarr $dpow_r] d_fall [jarr $dpow_f]] \
        capacitance [json::write object {*}$capj] \
        constraint [json::write object {*}[concat {*}[lmap k {setup_rise setup_fall hold_rise hold_fall} {list $k [jtable [dict get $ct $k]]}]] \
            reference_clk_q [json::write object {*}[concat {*}[lmap {k v} $cref {list $k [jarr $v]}]]]] \
        min_pulse_width [json::write object high [jarr $mpw_h] low [jarr $mpw_l]] \
        leakage [json::write object states [json::write array {*}$leak] total_pw [num $ltot]] \
        notes [json::write array {*}[lmap x $notes {jstr $x}]] \
        errors [json::write array {*}[lmap x $errors {jstr $x}]]]
    set jf [file join $outdir $corner.json]
    wl::writefile $jf "$json\n"
    wl::writefile [file join $dir runtime.txt] "$elapsed($key)\n"
    if {[llength $errors]} {
        set failed 1
        puts "FAIL char $key: [llength $errors] error(s), first: [lindex $errors 0] ($jf)"
    } else {
        puts "PASS char $key: $jf ($elapsed($key) s)"
    }
}
exit $failed
