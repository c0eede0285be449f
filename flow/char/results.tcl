# The characterisation results of one cell and corner as JSON (build/cells/<cell>/char/<corner>.json),
# from the RES lines of its sessions. Units: ns, pF, pJ (energy per event), pW (leakage), V, C.
# Tables are lists of rows: row i = index_1 (input / related transition), column j = index_2 (load /
# constrained transition). The top-level tables are bit 0's; a multi-bit register also has `bits`,
# one object per bit (its D and Q pins, delay, power, capacitance, constraint, min_pulse_width).
# Energies of a multi-bit register are the cell's supply charge with every bit switching together,
# divided among the bits.
package require json::write
package require md5
source [file join [file dirname [info script]] .. lib wl.tcl]
source [file join [file dirname [info script]] shape.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] cons.tcl]
source [file join [file dirname [info script]] stim.tcl]
namespace eval results {}

proc results::num {x} { return [format %.6g $x] }
proc results::jarr {l} { return [json::write array {*}[lmap x $l {results::num $x}]] }
proc results::jtable {rows} { return [json::write array {*}[lmap r $rows {results::jarr $r}]] }
proc results::jstr {s} { return [json::write string $s] }

# the tables of one bit: dict delay power capacitance constraint mpw (JSON texts) and its errors
proc results::bit {b R vdd ltot bits} {
    upvar 1 errors errors
    set lib [dict get [wl::spec] liberty]
    set n1 [llength [dict get $lib delay_index_1]]; set n2 [llength [dict get $lib delay_index_2]]
    set d2 [dict get $lib delay_index_2]
    set tag [expr {$bits > 1 ? "bit $b " : ""}]
    set tab {}
    foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set tab $k {} }
    set ckpow_r {}; set ckpow_f {}; set dpow_r {}; set dpow_f {}
    set cap {}
    for {set i 0} {$i < $n1} {incr i} {
        if {![dict exists $R delay $b $i 0]} { lappend errors "${tag}delay run $i,0 missing"; continue }
        set z [dict get $R delay $b $i 0]
        foreach k {chg_nc1 chg_nc0 chg_ckf0 chg_ckf1 chg_drise chg_dfall pin_d_rise pin_d_fall pin_ck_rise1 pin_ck_rise0 pin_ck_cap1 pin_ck_cap0 pin_ck_fall0 pin_ck_fall1} {
            if {![dict exists $z $k] || [dict get $z $k] == -1} { lappend errors "${tag}delay run $i,0: $k not measured" }
        }
        # energies in pJ from supply charge (C): E = -VDD * Q. The CLK pin's energies are internal
        # energies: the leakage over their windows (mean of the 8 states, pW x s) is subtracted, so
        # rise + fall = the energy of a whole idle period less its leakage. The other energies are
        # differences of equal windows (the leakage cancels).
        set enc [expr {-$vdd * ([dict get $z chg_nc1] + [dict get $z chg_nc0]) / 2 * 1e12}]
        lappend ckpow_r [expr {$enc - $ltot * [dict get $z win_rise]}]
        lappend ckpow_f [expr {-$vdd * ([dict get $z chg_ckf0] + [dict get $z chg_ckf1]) / 2 * 1e12 - $ltot * [dict get $z win_fall]}]
        lappend dpow_r [expr {-$vdd * [dict get $z chg_drise] * 1e12 / $bits}]
        lappend dpow_f [expr {-$vdd * [dict get $z chg_dfall] * 1e12 / $bits}]
        # pin capacitance (pF) = charge delivered by the input source / VDD. CLK: rising edges without
        # a change (stored Q = 1, 0), capturing edges (Q rises, falls), falling edges (Q = 0, 1); D:
        # slot edges with CLK low (rise Q = 0, fall Q = 1; the per-state worst case is the dcap runs')
        foreach {k q} {d_slot_rise_q0 pin_d_rise d_slot_fall_q1 pin_d_fall ck_rise_q1 pin_ck_rise1 ck_rise_q0 pin_ck_rise0 ck_rise_capture1 pin_ck_cap1 ck_rise_capture0 pin_ck_cap0 ck_fall_q0 pin_ck_fall0 ck_fall_q1 pin_ck_fall1} {
            dict lappend cap $k [expr {abs([dict get $z $q]) / $vdd * 1e12}]
        }
        foreach k [dict keys $tab] { set row($k) {} }
        for {set j 0} {$j < $n2} {incr j} {
            if {![dict exists $R delay $b $i $j]} { lappend errors "${tag}delay run $i,$j missing"; continue }
            set x [dict get $R delay $b $i $j]
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                set v [dict get $x $k]
                if {$v <= 0} { lappend errors "${tag}delay run $i,$j: $k not measured" }
                lappend row($k) [expr {$v * 1e9}]
            }
            if {[dict get $x q_hi] < 0.98 * $vdd || [dict get $x q_lo] > 0.02 * $vdd} {
                lappend errors "${tag}delay run $i,$j: Q not settled before the CLK falls (q_hi [dict get $x q_hi], q_lo [dict get $x q_lo])"
            }
            set cl [expr {[lindex $d2 $j] * 1e-12}]
            # internal energy: supply energy of the edge minus the no-change clock edge; for Q rising
            # also minus the energy delivered to the load (CL VDD^2; the power tool adds CV^2/2 per
            # output transition as switching power)
            lappend row(rise_power) [expr {(-$vdd * [dict get $x chg_rise] * 1e12 - $enc) / $bits - $cl * $vdd * $vdd * 1e12}]
            lappend row(fall_power) [expr {(-$vdd * [dict get $x chg_fall] * 1e12 - $enc) / $bits}]
        }
        foreach k [dict keys $tab] { dict lappend tab $k $row($k) }
    }
    # D pin charge per state (dcap runs): CLK low / high (window closed) x stored Q 0 / 1
    set dstates {rise_ck0_q0 rise_ck0_q1 rise_ck1_q0 rise_ck1_q1 fall_ck0_q0 fall_ck0_q1 fall_ck1_q0 fall_ck1_q1}
    for {set i 0} {$i < $n1} {incr i} {
        if {![dict exists $R dcap $b $i 0]} { lappend errors "${tag}dcap run $i missing"; continue }
        set x [dict get $R dcap $b $i 0]
        if {[dict get $x q_before] > 0.1 * $vdd || [dict get $x q_after] < 0.9 * $vdd} {
            lappend errors "${tag}dcap run $i: Q disturbed by the D pulses (Q [dict get $x q_before] before the capture of 1, [dict get $x q_after] at the end)"
        }
        set mr 0; set mf 0
        foreach k $dstates {
            if {[dict get $x $k] == -1} { lappend errors "${tag}dcap run $i: $k not measured" }
            set c [expr {abs([dict get $x $k]) / $vdd * 1e12}]
            dict lappend cap d_$k $c
            if {[string match rise* $k]} { set mr [expr {max($mr, $c)}] } else { set mf [expr {max($mf, $c)}] }
        }
        dict lappend cap d_rise $mr
        dict lappend cap d_fall $mf
    }
    # constraints: the passing end of each final bracket
    set ct {}; set cref {}
    foreach k {setup_rise setup_fall hold_rise hold_fall} {
        set rows {}
        for {set i 0} {$i < 4} {incr i} {
            set crow {}
            for {set j 0} {$j < 4} {incr j} {
                if {![dict exists $R cons $b $k $i $j]} { lappend errors "${tag}constraint $k $i,$j missing"; lappend crow 0; continue }
                set x [dict get $R cons $b $k $i $j]
                lappend crow [expr {[dict get $x value] * 1e9}]
                if {[dict get $x refok] < 0.5} { lappend errors "${tag}constraint $k $i,$j: the reference (D far from the edge) failed" }
                if {[dict get $x npass] < 1 || [dict get $x nfail] < 1} {
                    lappend errors "${tag}constraint $k $i,$j: bracket never crossed (pass [dict get $x npass], fail [dict get $x nfail])"
                }
                if {$j == 0} { dict lappend cref $k [expr {[dict get $x ref] * 1e9}] }
            }
            lappend rows $crow
        }
        dict set ct $k $rows
    }
    # minimum pulse width
    set mpw {}
    foreach k {high low} {
        set l {}
        for {set i 0} {$i < 4} {incr i} {
            if {![dict exists $R mpw $b $k $i]} { lappend errors "${tag}mpw $k $i missing"; lappend l 0; continue }
            set x [dict get $R mpw $b $k $i]
            if {[dict get $x refok] < 0.5} { lappend errors "${tag}mpw $k $i: the long-pulse reference did not capture" }
            if {[dict get $x nfail] < 1} { lappend errors "${tag}min_pulse_width $k at CLK transition index $i: no failing width found" }
            if {[dict get $x width] <= 0} { lappend errors "${tag}min_pulse_width $k at CLK transition index $i: the passing pulse's width at 50 % was not measured" }
            lappend l [expr {[dict get $x width] * 1e9}]
        }
        dict set mpw $k $l
    }
    set capj {}
    dict for {k v} $cap { lappend capj $k [results::jarr $v] }
    return [dict create \
        delay [json::write object {*}[concat {*}[lmap k {cell_rise cell_fall rise_transition fall_transition} {list $k [results::jtable [dict get $tab $k]]}]]] \
        power [json::write object clk_q_rise [results::jtable [dict get $tab rise_power]] clk_q_fall [results::jtable [dict get $tab fall_power]] \
            clk_rise [results::jarr $ckpow_r] clk_fall [results::jarr $ckpow_f] d_rise [results::jarr $dpow_r] d_fall [results::jarr $dpow_f]] \
        capacitance [json::write object {*}$capj] \
        constraint [json::write object {*}[concat {*}[lmap k {setup_rise setup_fall hold_rise hold_fall} {list $k [results::jtable [dict get $ct $k]]}]] \
            reference_clk_q [json::write object {*}[concat {*}[lmap {k v} $cref {list $k [results::jarr $v]}]]]] \
        min_pulse_width [json::write object high [results::jarr [dict get $mpw high]] low [results::jarr [dict get $mpw low]]]]
}

# JSON text of a cell and corner: {json error-count first-error}
proc results::json {c corner dir nl shape lines errors} {
    set cd [wl::corner $corner]
    set vdd [dict get $cd vdd]
    set lib [dict get [wl::spec] liberty]
    set bits [expr {[dict exists $c bits] ? [llength [dict get $c bits]] : 1}]
    # R: kind -> bit -> (kind of constraint / mpw ->) i -> j -> kv
    set R {}
    foreach l $lines {
        if {![regexp {^RES (\S+) (\S+) (\S+) (\S+) ?(.*)$} $l -> kind b i j kv]} { lappend errors "unparsed line: $l"; continue }
        switch $kind {
            done {}
            cons { dict set R cons $b [dict get $kv kind] $i $j $kv }
            mpw  { dict set R mpw $b [dict get $kv kind] $i $kv }
            delay - dcap - leak { dict set R $kind $b $i $j $kv }
            default { lappend errors "unknown result kind $kind" }
        }
    }
    # leakage
    set leak {}; set sum 0.0; set n 0
    if {[dict exists $R leak 0]} {
        foreach i [lsort -integer [dict keys [dict get $R leak 0]]] {
            set x [dict get $R leak 0 $i 0]
            set p [expr {-$vdd * [dict get $x i_last] * 1e12}]
            set pp [expr {-$vdd * [dict get $x i_prev] * 1e12}]
            if {abs($p - $pp) > 0.02 * abs($p)} { lappend errors "leakage state $i not settled ($pp -> $p pW)" }
            for {set b 0} {$b < $bits} {incr b} {
                if {abs([dict get $x q_v$b] - $vdd * [dict get $x q]) > 0.1 * $vdd} { lappend errors "leakage state $i: Q of bit $b is not [dict get $x q]" }
            }
            lappend leak [json::write object clk [dict get $x clk] d [dict get $x d] q [dict get $x q] pw [results::num $p]]
            set sum [expr {$sum + $p}]; incr n
        }
    }
    if {$n != 8} { lappend errors "leakage: $n states measured, 8 expected" }
    set ltot [expr {$n ? $sum / $n : 0}]
    set per {}
    for {set b 0} {$b < $bits} {incr b} { lappend per [results::bit $b $R $vdd $ltot $bits] }
    set b0 [lindex $per 0]
    set d2 [dict get $lib delay_index_2]
    set drv "$shape::driver, [format %g [expr {$shape::drv_cap * 1e15}]] fF load, [format %g [expr {$shape::drv_in_ramp * 1e12}]] ps input ramp"
    set wave [json::write object driver [results::jstr $drv] \
        rise_2080_ns [results::num [expr {[dict get $shape rise_2080] * 1e9}]] fall_2080_ns [results::num [expr {[dict get $shape fall_2080] * 1e9}]] \
        points [llength [dict get $shape rise_t]] \
        rise_t [results::jarr [dict get $shape rise_t]] rise_v [results::jarr [dict get $shape rise_v]] \
        fall_t [results::jarr [dict get $shape fall_t]] fall_v [results::jarr [dict get $shape fall_v]]]
    set bench [json::write object \
        stimulus [results::jstr "driver-shaped edges: the output waveform of a kit $drv (same corner, simulated once per corner), normalised and scaled in time so that its 20-80 % transition equals the index ($shape::npts points per edge, 0.2 % to 99.5 % of the swing); narrow pulses are the superposition of their two edges; edges that only set a state (an initialising pulse's rise, D's initialising edges) are [format %g [expr {$bench::fast * 1e12}]] ps"] \
        driver_waveform $wave \
        min_point_spacing_ps [results::num [expr {$stim::minsp * 1e12}]] \
        thresholds [results::jstr "delay 50 %, transition 20-80 %"] \
        final_bracket_ps [results::num [expr {$cons::res * 1e12}]] \
        constraint_load_pf [results::num [lindex $d2 $bench::cons_load_index]] \
        constraint_criterion [results::jstr "Q reaches the captured value, first 50 % crossing within 1.1 x the reference CLK->Q (D far from the edge), no second crossing, Q within 10 % VDD of the rail at the check (setup: 1.8 ns after the edge, CLK high; hold: 0.5 ns after CLK fell, CLK high at least 1.8 ns after the edge and 0.5 ns after D); the entry is the passing end of a final bracket of at most [results::num [expr {$cons::res * 1e12}]] ps"] \
        mpw_criterion [results::jstr "as setup/hold: Q correct and its CLK->Q within 1.1 x the reference with long pulses (a short low pulse leaves the delayed clock unrecovered: CLK->Q grows long before capture fails); a pulse narrower than its edges is their superposition; the width is the 50 % width the pin saw in the last passing trial"] \
        clk_low_before_edges_ns [results::num [expr {$bench::recover * 1e9}]] \
        clk_high_ns [results::num [expr {$bench::high * 1e9}]] \
        energy [results::jstr "internal energy from the cell's supply: CLK rise = high phase of a no-change edge (CLK flat high [expr {$bench::high * 1e9}] ns + 15 ns/pF of load after the edge: the clock chain has settled); CLK fall = the whole low phase of a period without a D change (flat low at least [expr {$bench::low * 1e9}] ns + a D slot); both less the mean leakage over their windows, so CLK rise + fall = one idle clock period less leakage; CLK->Q arcs = high phase of the edge minus the no-change rising edge, and minus CL*VDD^2 for Q rising; D = its slot (CLK low) minus the same slot without a D change"] \
        capacitance [results::jstr "charge drawn from the pin's source over the edge / VDD. CLK: rising edges that keep Q (Q = 0, 1) and that capture (Q rises, falls), falling edges (Q = 0, 1); the Liberty gives the worst case of each direction. D: edges with CLK low and with CLK high after the window closed, stored Q = 0 and 1; the Liberty gives the worst case of each direction"]]
    set bitsj {}
    if {$bits > 1} {
        set k 0
        foreach b [dict get $c bits] p $per {
            lassign $b dp qp
            lappend bitsj [json::write object d [results::jstr $dp] q [results::jstr $qp] {*}$p]
            incr k
        }
    }
    set json [json::write object \
        cell [results::jstr [dict get $c name]] corner [results::jstr $corner] models [results::jstr [dict get $cd models]] \
        vdd [results::num $vdd] temp [results::num [dict get $cd temp]] netlist [results::jstr $nl] \
        netlist_md5 [results::jstr [string tolower [md5::md5 -hex -file [file join $dir netlist.spice]]]] \
        extraction [results::jstr [join [wl::netlist_extraction [file join $dir netlist.spice]] " recipe "]] \
        bench $bench \
        index [json::write object delay_index_1 [results::jarr [dict get $lib delay_index_1]] delay_index_2 [results::jarr $d2] \
            constraint_index [results::jarr [dict get $lib constraint_index]]] \
        {*}$b0 \
        leakage [json::write object states [json::write array {*}$leak] total_pw [results::num $ltot]] \
        bits [json::write array {*}$bitsj] \
        errors [json::write array {*}[lmap x $errors {results::jstr $x}]]]
    return [list $json [llength $errors] [lindex $errors 0]]
}
