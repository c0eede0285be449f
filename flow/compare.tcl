# Compare wl_etl2_1 with the kit register sg13g2_dfrbpq_1 on one bench, same conditions:
# typ, load 4 x sg13g2_mux4_1 A0 (Liberty 11.13 fF, as a capacitor or as real kit mux4_1
# instances: --load cap|mux4), 250 MHz, CLK and D driven by kit buffers tuned to ~97 ps slews
# (20-80 %). The kit cell is extracted here from the kit GDS with batch Magic (R and C).
# Figures: CLK pin charge/VDD, CLK->Q rise/fall, energy per cycle idle / 50 % / 100 % data
# activity (i() of a supply feeding only the cell, and a second method: a current-controlled
# integrator in the circuit). Writes <run_dir>/compare.json and compare.md.
#   tclsh flow/compare.tcl --corner typ [--run_dir build/compare] [--netlist ours.pex.spice]
source [file join [file dirname [info script]] lib spicebench.tcl]
package require cmdline
package require json::write

set opts {
    {corner.arg typ "corner"}
    {run_dir.arg "" "run folder (default build/compare)"}
    {netlist.arg "" "our netlist (default build/cells/wl_etl2_1/wl_etl2_1.pex.spice)"}
    {load.arg cap "cap: 11.13 fF capacitor; mux4: 4 kit sg13g2_mux4_1 A0 inputs"}
    {slew.arg 0.097 "target CLK and D slew at the pins, ns (20-80 %)"}
    {step.arg 2 "transient step, ps"}
    {kit_extract.arg c "c or rc: Magic extraction style of the kit register"}
    {kit_ref.arg "" "KIT-NOTES figures of the kit register to reproduce (default tests/fixtures/kit-notes-register.md)"}
    {cross.arg 1 "1: also measure both cells in the other's extraction style (kit with extresist, ours capacitance-only from our GDS)"}
    {slew_edge.arg rise "rise: tune the rising slews to the target (the kit buffer falls faster); mean: mean of rise and fall"}
    {kit_netlist.arg "" "use this netlist of the kit register instead of extracting it (experiments)"}
    {only.arg "" "kit or ours: measure one cell only (experiments; writes no result files)"}
}
set usage "tclsh flow/compare.tcl --corner typ \[options\]"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
set corner $A(corner)
set cdef [wl::corner $corner]
set vdd [dict get $cdef vdd]
set rd [expr {$A(run_dir) eq "" ? [wl::rundir compare] : [file normalize $A(run_dir)]}]
file mkdir $rd
set ours [expr {$A(netlist) eq "" ? [wl::view wl_etl2_1 pex] : [file normalize $A(netlist)]}]
if {![file exists $ours]} { wl::die "no netlist $ours (run make export)" }
set kitcell sg13g2_dfrbpq_1
set period 4e-9
set cload 11.13e-15   ;# 4 x 2.7824 fF, sg13g2_mux4_1 A0 in the kit typ Liberty

# --- the kit register, extracted from the kit GDS (read only; nothing copied into the repo) ---
# style c: capacitance only (reproduces KIT-NOTES; default). rc: with extresist, as our pex
# netlist is made; on this Magic extresist adds node-to-substrate capacitance on the split nodes
# (kit CLK: 0.07 fF in the .ext, 0.44 fF after extresist), so both styles are compared (--cross).
proc extract_cell {dir gds cell style} {
    set out [file join $dir $cell.$style.spice]
    file mkdir $dir
    set s [list "gds read $gds" "load $cell" "extract path ."]
    if {$style eq "rc"} {
        lappend s "extract do resistance" "extract all" "ext2sim labels on" "ext2sim" \
            "extresist tolerance 10" "extresist all" "ext2spice lvs" "ext2spice cthresh 0" \
            "ext2spice extresist on"
    } else {
        lappend s "extract all" "ext2spice lvs" "ext2spice cthresh 0"
    }
    lappend s "ext2spice -o $out" "quit -noprompt"
    wl::writefile [file join $dir extract.tcl] [join $s \n]\n
    set rc [wl::magic $dir extract.tcl [file join $dir extract.log]]
    if {$rc != 0 || ![file exists $out]} { wl::die "Magic extraction of $cell failed: $dir/extract.log" }
    return $out
}

# --- one device under test on the bench ---
# pins: port -> net. Nets: ck, d (pins), q; vdut supplies the cell only.
proc dut_lines {d} {
    global cload A
    set l [list [sb::instance Xdut [dict get $d netlist] [dict get $d cell] [dict get $d pins]]]
    if {$A(load) eq "mux4"} {
        for {set i 0} {$i < 4} {incr i} { lappend l "Xld$i ld$i q 0 0 0 0 0 vdrv 0 sg13g2_mux4_1" }
    } else {
        lappend l "Cload q 0 $cload"
    }
    return $l
}

# The data pattern: D levels per cycle (D changes at the falling CLK edge before the rising edge
# that captures it). Segments: idle 0, idle 1, toggling (100 %), pairs (50 %).
proc pattern {} {
    set p {}
    foreach v {0 0 0 0 0 0}             { lappend p $v }   ;# cycles 0-5   idle D=0
    foreach v {1 1 1 1 1 1}             { lappend p $v }   ;# cycles 6-11  idle D=1
    foreach v {0 1 0 1 0 1 0 1 0 1 0 1} { lappend p $v }   ;# cycles 12-23 100 %
    foreach v {1 0 0 1 1 0 0 1 1 0 0 1} { lappend p $v }   ;# cycles 24-35 50 %
    return $p
}
# energy windows: {name first-cycle ncycles}; each spans whole periods of its pattern
set windows {{idle0 2 4} {idle1 8 4} {act100 14 8} {act50 27 8}}

proc edge {k} { global period; expr {1e-9 + $k * $period} }   ;# rising edge at the buffer input

proc bench {d tag ckcap dcap pat {meas {}}} {
    global corner vdd period A rd
    set ncyc [llength $pat]
    set lines [sb::head "$tag bench" $corner [list [dict get $d netlist]] [file join $rd drivers.spice]]
    set ck "pulse(0 $vdd 1n 50p 50p [expr {$period / 2 - 50e-12}] $period)"
    # D for cycle k is set at the falling edge of cycle k-1
    set times {}; set levels {}
    set k 0
    foreach v $pat { lappend times [expr {[edge $k] - $period / 2}]; lappend levels $v; incr k }
    lappend lines {*}[sb::driven_pin ck $ck $ckcap] {*}[sb::driven_pin d [sb::pwl $times $levels $vdd 50e-12] $dcap]
    lappend lines {*}[dut_lines $d]
    # second energy method: a current-controlled current source copies the cell's supply
    # current into a 1 pF integrating capacitor (E = VDD * 1 pF * dV), solved with the circuit
    lappend lines "Fint 0 eint Vdut -1" "Cint eint 0 1p" "Rint eint 0 1e15" ".ic v(eint)=0"
    lappend lines ".tran [expr {$A(step)}]p [expr {[edge $ncyc] + 0.5e-9}] 0 [expr {$A(step)}]p"
    lappend lines {*}$meas
    return [sb::run $rd $tag $lines]
}

# Tune the two slew capacitors so the pin slews (mean of rise and fall) hit the target.
proc calibrate {d tag} {
    global A vdd
    set target [expr {$A(slew) * 1e-9}]
    set c(ck) 20e-15; set c(d) 20e-15
    set hist(ck) {}; set hist(d) {}
    for {set it 0} {$it < 5} {incr it} {
        set m {}
        foreach p {ck d} {
            lappend m [sb::meas_slew ${p}r $p rise 1 $vdd 8n] [sb::meas_slew ${p}f $p fall 1 $vdd 8n]
        }
        set r [bench $d ${tag}_cal$it $c(ck) $c(d) {0 0 1 0 1 0} $m]
        set done 1
        foreach p {ck d} {
            set s [expr {$A(slew_edge) eq "rise" ? [sb::get $r ${p}r] : ([sb::get $r ${p}r] + [sb::get $r ${p}f]) / 2}]
            set slew($p) $s
            lappend hist($p) $c($p) $s
            if {abs($s / $target - 1) > 0.005} { set done 0 }
            # secant on slew(C), first step proportional
            if {[llength $hist($p)] >= 4} {
                lassign [lrange $hist($p) end-3 end] c0 s0 c1 s1
                set cn [expr {$c1 + ($target - $s1) * ($c1 - $c0) / ($s1 - $s0)}]
            } else {
                set cn [expr {$c($p) * $target / $s}]
            }
            set c($p) [expr {max(0.0, $cn)}]
        }
        if {$done} break
        # keep the capacitors that produced the last measurement when done
    }
    if {!$done} { wl::die "$tag: slew calibration did not converge: ck $hist(ck) d $hist(d)" }
    lassign [lrange $hist(ck) end-1 end] cck sck
    lassign [lrange $hist(d) end-1 end] cd sd
    return [list $cck $cd $sck $sd]
}

proc measure {d tag} {
    global vdd windows period
    lassign [calibrate $d $tag] cck cd sck sd
    set m {}
    # CLK->Q: Q rises at edge 13 (D=1 set in cycle 12's half), falls at edge 14
    lappend m [sb::meas_delay tcq_r ck rise q rise $vdd [expr {[edge 13] - 0.2e-9}]]
    lappend m [sb::meas_delay tcq_f ck rise q fall $vdd [expr {[edge 14] - 0.2e-9}]]
    lappend m [sb::meas_slew ckr ck rise 1 $vdd 12n] [sb::meas_slew ckf ck fall 1 $vdd 12n]
    lappend m [sb::meas_slew dr d rise 1 $vdd 50n] [sb::meas_slew df d fall 1 $vdd 50n]
    # CLK pin charge of one rising edge (edge -0.5 ns .. +1.5 ns) in each state
    foreach {n k} {qck_idle0 4 qck_idle1 10 qck_qr 17 qck_qf 18} {
        lappend m ".meas tran $n integ i(Vcks) from=[expr {[edge $k] - 0.5e-9}] to=[expr {[edge $k] + 1.5e-9}]"
    }
    # D pin charge of a rising D edge (falling CLK edge of cycle 16 .. +1.5 ns)
    set td [expr {[edge 17] - $period / 2 - 0.3e-9}]
    lappend m ".meas tran qd_rise integ i(Vds) from=$td to=[expr {$td + 1.5e-9}]"
    foreach w $windows {
        lassign $w n k0 nc
        # cycle k: from 0.5 ns before its D change (falling CLK edge of cycle k-1) for one period
        set t0 [expr {[edge $k0] - $period / 2 - 0.5e-9}]; set t1 [expr {$t0 + $nc * $period}]
        lappend m ".meas tran q_$n integ i(Vdut) from=$t0 to=$t1"
        lappend m ".meas tran vi0_$n find v(eint) at=$t0" ".meas tran vi1_$n find v(eint) at=$t1"
    }
    set r [bench $d $tag $cck $cd [pattern] $m]
    set out [dict create cell [dict get $d cell] netlist [dict get $d netlist] \
        clk_slew_cap_fF [expr {$cck * 1e15}] d_slew_cap_fF [expr {$cd * 1e15}]]
    foreach k {ckr ckf dr df} { dict set out slew_${k}_ps [expr {[sb::get $r $k] * 1e12}] }
    dict set out clkq_rise_ps [expr {[sb::get $r tcq_r] * 1e12}]
    dict set out clkq_fall_ps [expr {[sb::get $r tcq_f] * 1e12}]
    foreach k {idle0 idle1 qr qf} { dict set out clk_charge_${k}_fF [expr {[sb::get $r qck_$k] / $vdd * 1e15}] }
    dict set out d_charge_rise_fF [expr {[sb::get $r qd_rise] / $vdd * 1e15}]
    foreach w $windows {
        lassign $w n k0 nc
        # the supply delivers -i(Vdut); E = VDD * charge
        set ea [expr {-[sb::get $r q_$n] * $vdd / $nc * 1e15}]
        set eb [expr {([sb::get $r vi1_$n] - [sb::get $r vi0_$n]) * 1e-12 * $vdd / $nc * 1e15}]
        dict set out energy_${n}_fJ $ea
        dict set out energy_${n}_int_fJ $eb
    }
    # energy the D driver spends charging the D pin: C_D VDD^2 per rising D; rising D per cycle
    foreach {n rate} {idle0 0 idle1 0 act100 0.5 act50 0.25} {
        dict set out d_driver_energy_${n}_fJ [expr {$rate * [dict get $out d_charge_rise_fF] * $vdd * $vdd}]
    }
    return $out
}

set t0 [clock milliseconds]
set kitgds [file join [wl::kit] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
sb::kit_subckts [file join $rd drivers.spice] {sg13g2_buf_1 sg13g2_mux4_1}
set kitnet [expr {$A(kit_netlist) ne "" ? [file normalize $A(kit_netlist)] : [extract_cell [file join $rd kitext] $kitgds $kitcell $A(kit_extract)]}]
set kit [dict create cell $kitcell netlist $kitnet pins {CLK ck D d Q q VDD vdut VSS 0 RESET_B vdut}]
set our [dict create cell wl_etl2_1 netlist $ours pins {CLK ck D d Q q VDD vdut VSS 0}]
foreach who {kit ours} {
    if {$A(only) ne "" && $A(only) ne $who} continue
    set res($who) [measure [set [expr {$who eq "kit" ? "kit" : "our"}]] $who]
    puts "$who: [dict map {k v} $res($who) {expr {[string is double $v] ? [format %.4g $v] : $v}}]"
}
if {$A(only) ne ""} exit
if {$A(cross)} {
    set kitrc [extract_cell [file join $rd kitext] $kitgds $kitcell rc]
    set res(kit_rc) [measure [dict replace $kit netlist $kitrc] kit_rc]
    set ourc [extract_cell [file join $rd ourext] [wl::view wl_etl2_1 gds] wl_etl2_1 c]
    set res(ours_c) [measure [dict replace $our netlist $ourc] ours_c]
}

# --- figures, kit reproduction, energy methods ---
# a cell's figures: CLK charge is the largest over the measured edges (states), idle energy the
# mean of D=0 and D=1 idle cycles (both kept in the json)
proc figures {r} {
    set ck [lmap k {idle0 idle1 qr qf} {dict get $r clk_charge_${k}_fF}]
    return [dict create \
        clk_charge_fF [tcl::mathfunc::max {*}$ck] \
        clkq_rise_ps [dict get $r clkq_rise_ps] clkq_fall_ps [dict get $r clkq_fall_ps] \
        energy_idle_fJ [expr {([dict get $r energy_idle0_fJ] + [dict get $r energy_idle1_fJ]) / 2}] \
        energy_act50_fJ [dict get $r energy_act50_fJ] energy_act100_fJ [dict get $r energy_act100_fJ]]
}
proc kit_reference {f} {
    set t [regsub -all {\s+} [wl::readfile $f] " "]
    if {![regexp {CLK pin charge/VDD ([0-9.]+) fF; CLK->Q ([0-9.]+) / ([0-9.]+) ps; energy per cycle ([0-9.]+) fJ idle, ([0-9.]+) fJ at 50 % data activity, ([0-9.]+) fJ at 100 %} $t -> c r f e0 e50 e100]} {
        wl::die "no kit register figures found in $f"
    }
    return [dict create clk_charge_fF $c clkq_rise_ps $r clkq_fall_ps $f energy_idle_fJ $e0 \
        energy_act50_fJ $e50 energy_act100_fJ $e100]
}
set units {clk_charge_fF fF clkq_rise_ps ps clkq_fall_ps ps energy_idle_fJ fJ energy_act50_fJ fJ energy_act100_fJ fJ}
set titles {clk_charge_fF "CLK pin charge / VDD" clkq_rise_ps "CLK->Q rise" clkq_fall_ps "CLK->Q fall"
    energy_idle_fJ "energy per cycle, idle" energy_act50_fJ "energy per cycle, 50 % data activity"
    energy_act100_fJ "energy per cycle, 100 % data activity"}
set fo [figures $res(ours)]
set fk [figures $res(kit)]
set reff [expr {$A(kit_ref) eq "" ? [file join $wl::root tests fixtures kit-notes-register.md] : $A(kit_ref)}]
set ref [kit_reference $reff]
set ok 1
set repro {}
dict for {k v} $ref {
    set dev [expr {[dict get $fk $k] / $v - 1}]
    dict set repro $k [dict create notes $v bench [dict get $fk $k] dev_pct [expr {100 * $dev}]]
    if {abs($dev) > 0.03} { set ok 0 }
}
set methods {}
set worst 0
foreach who [lsort [array names res]] {
    foreach w $windows {
        set n [lindex $w 0]
        set a [dict get $res($who) energy_${n}_fJ]; set b [dict get $res($who) energy_${n}_int_fJ]
        set dev [expr {100 * ($b / $a - 1)}]
        dict set methods $who $n [dict create integ_i_fJ $a integrator_fJ $b dev_pct $dev]
        set worst [expr {max($worst, abs($dev))}]
    }
}
if {$worst > 1.0} { set ok 0 }

set figs {}
set md [list "# wl_etl2_1 vs sg13g2_dfrbpq_1 ($corner, [dict get $cdef vdd] V, [dict get $cdef temp] C)" "" \
    "Same bench for both: load [expr {$A(load) eq "cap" ? "11.13 fF capacitor (4 x sg13g2_mux4_1 A0, kit Liberty)" : "4 kit sg13g2_mux4_1 A0 inputs"}], 250 MHz," \
    "CLK and D driven by kit sg13g2_buf_1 with capacitors tuned to [expr {$A(slew) * 1000}] ps [expr {$A(slew_edge) eq "rise" ? "rising" : "mean"}] slews (20-80 %)." \
    "Energy: supply feeding only the cell (includes charging the load). Lower is better for every figure." \
    "" "| figure | ours | kit | better? |" "|---|---|---|---|"]
foreach k [dict keys $fo] {
    set o [dict get $fo $k]; set kv [dict get $fk $k]
    set better [expr {$o < $kv}]
    lappend figs [json::write object name [json::write string $k] title [json::write string [dict get $titles $k]] \
        unit [json::write string [dict get $units $k]] ours $o kit $kv better [expr {$better ? "true" : "false"}]]
    lappend md [format "| %s (%s) | %.4g | %.4g | %s |" [dict get $titles $k] [dict get $units $k] $o $kv [expr {$better ? "yes" : "no"}]]
}
if {$A(cross)} {
    set fkr [figures $res(kit_rc)]; set foc [figures $res(ours_c)]
    lappend md "" "Same extraction style for both (information; the table above is ours as extracted by the flow vs the kit as in KIT-NOTES):" "" \
        "| figure | ours C only | kit C only | ours R+C (pex) | kit R+C |" "|---|---|---|---|---|"
    foreach k [dict keys $fo] {
        lappend md [format "| %s (%s) | %.4g | %.4g | %.4g | %.4g |" [dict get $titles $k] [dict get $units $k] [dict get $foc $k] [dict get $fk $k] [dict get $fo $k] [dict get $fkr $k]]
    }
}
lappend md "" [format "D driver energy for charging the D pin (C_D VDD^2 per rising D), not in the figures above: ours %.2f / %.2f fJ, kit %.2f / %.2f fJ per cycle at 50 / 100 %% activity." \
    [dict get $res(ours) d_driver_energy_act50_fJ] [dict get $res(ours) d_driver_energy_act100_fJ] [dict get $res(kit) d_driver_energy_act50_fJ] [dict get $res(kit) d_driver_energy_act100_fJ]]
lappend md "" "D pin charge / VDD (rising D): ours [format %.3g [dict get $res(ours) d_charge_rise_fF]] fF, kit [format %.3g [dict get $res(kit) d_charge_rise_fF]] fF. D drives gates only in both cells (no pass transistor), so the D driver's energy is reported beside the figures, not added to them." \
    "Second energy method (current-controlled integrator in the circuit) agrees within [format %.3f $worst] %." \
    "Kit reproduction (KIT-NOTES): [join [lmap {k v} $repro {format "%s %+.2f %%" $k [dict get $v dev_pct]}] {, }]."
proc jdict {d} {
    json::write object {*}[dict map {k v} $d {expr {[string is double -strict $v] ? $v : [json::write string $v]}}]
}
proc jnest {d} { json::write object {*}[dict map {k v} $d {jdict $v}] }
set json [json::write object corner [json::write string $corner] \
    conditions [json::write object vdd [dict get $cdef vdd] temp [dict get $cdef temp] period_ns [expr {$period * 1e9}] \
        load [json::write string $A(load)] load_fF [expr {$cload * 1e15}] slew_ps [expr {$A(slew) * 1000}] \
        slew_edge [json::write string $A(slew_edge)] step_ps $A(step) kit_extract [json::write string $A(kit_extract)]] \
    figures [json::write array {*}$figs] \
    kit_reproduction [jnest $repro] \
    energy_methods [json::write object {*}[concat {*}[dict values [dict map {w v} $methods {list $w [jnest $v]}]]]] \
    worst_method_dev_pct $worst \
    cells [json::write object {*}[concat {*}[lmap w [lsort [array names res]] {list $w [jdict $res($w)]}]]]]
wl::writefile [file join $rd compare.json] $json\n
wl::writefile [file join $rd compare.md] [join $md \n]\n
puts [join $md \n]
set secs [expr {([clock milliseconds] - $t0) / 1000}]
wl::verdict compare $ok "kit reproduced within 3 % ([join [lmap {k v} $repro {format "%s %+.2f%%" $k [dict get $v dev_pct]}] {, }]), energy methods within [format %.3f $worst] % (1 % allowed); $secs s"
exit [expr {$ok ? 0 : 1}]
