# Compare a register of ours (default wl_etl2_1) with the kit register sg13g2_dfrbpq_1 on one
# bench, same conditions: typ, load 4 x sg13g2_mux4_1 A0 (Liberty 11.13 fF, as a capacitor or as
# real kit mux4_1 instances: --load cap|mux4), 250 MHz, CLK and D driven by kit buffers tuned to
# ~97 ps slews (20-80 %). Both cells are extracted by the one recipe of every figure
# (flow/magic/extract.tcl, spec: extraction): ours by flow/export.tcl, the kit register here from
# the kit GDS with the same Magic procs and options; flow/recipe_check.tcl must find the same
# header on both. The first table is the recipe's kind, the second the other kind.
# Figures: CLK pin charge/VDD, CLK->Q rise/fall, energy per cycle idle / 50 % / 100 % data
# activity (-VDD x integral of i() of a source feeding only the cell; the separate-supply check
# is flow/energy_xcheck.tcl). The five runs (two cells, two kinds, and the kit register as KIT-NOTES
# extracted it) go side by side.
# Writes <run_dir>/compare.json and compare.md.
#   tclsh flow/compare.tcl --corner typ [--run_dir build/compare] [--cell wl_etl2_1]
source [file join [file dirname [info script]] lib spicebench.tcl]
source [file join [file dirname [info script]] lib extraction.tcl]
package require cmdline
package require json::write

set opts {
    {corner.arg typ "corner"}
    {run_dir.arg "" "run folder (default build/compare)"}
    {cell.arg wl_etl2_1 "our register"}
    {load.arg cap "cap: 11.13 fF capacitor; mux4: 4 kit sg13g2_mux4_1 A0 inputs"}
    {slew.arg 0.097 "target CLK and D slew at the pins, ns (20-80 %)"}
    {step.arg 2 "transient step, ps"}
    {kit_ref.arg "" "KIT-NOTES figures of the kit register to reproduce (default tests/fixtures/kit-notes-register.md)"}
    {slew_edge.arg rise "rise: tune the rising slews to the target (the kit buffer falls faster); mean: mean of rise and fall"}
    {_measure.arg "" "internal: measure <who> <view> <netlist> and write <run_dir>/<who>.json"}
}
set usage "tclsh flow/compare.tcl --corner typ \[options\]"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
set corner $A(corner)
set cdef [wl::corner $corner]
set vdd [dict get $cdef vdd]
set rd [expr {$A(run_dir) eq "" ? [wl::rundir compare] : [file normalize $A(run_dir)]}]
file mkdir $rd
set kitcell sg13g2_dfrbpq_1
set period 4e-9
set cload 11.13e-15   ;# 4 x 2.7824 fF, sg13g2_mux4_1 A0 in the kit typ Liberty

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

# the CLK buffer's input: a 50 % square wave, first rising edge at 1 ns
proc ck_source {} { global vdd period; return "pulse(0 $vdd 1n 50p 50p [expr {$period / 2 - 50e-12}] $period)" }

# d: cell, netlist, pins and dir, the measurement's own run folder (wl::spicedir writes .spiceinit
# there, so side-by-side runs must not share one)
proc bench {d tag ckcap dcap pat {meas {}}} {
    global corner vdd period A rd
    set ncyc [llength $pat]
    set lines [sb::head "$tag bench" $corner [list [dict get $d netlist]] [file join $rd drivers.spice]]
    set ck [ck_source]
    # D for cycle k is set at the falling edge of cycle k-1
    set times {}; set levels {}
    set k 0
    foreach v $pat { lappend times [expr {[edge $k] - $period / 2}]; lappend levels $v; incr k }
    lappend lines {*}[sb::driven_pin ck $ck $ckcap] {*}[sb::driven_pin d [sb::pwl $times $levels $vdd 50e-12] $dcap]
    lappend lines {*}[dut_lines $d]
    lappend lines ".tran [expr {$A(step)}]p [expr {[edge $ncyc] + 0.5e-9}] 0 [expr {$A(step)}]p"
    lappend lines {*}$meas
    return [sb::run [dict get $d dir] $tag $lines]
}

# Tune the two slew capacitors so the pin slews (rising, or the mean of rise and fall) hit the target.
proc calibrate {d tag} {
    global A
    set r [sb::tune_caps {ck 20e-15 d 20e-15} [expr {$A(slew) * 1e-9}] 5 [list cal_run $d $tag] $tag]
    lassign [dict get $r ck] cck sck
    lassign [dict get $r d] cd sd
    return [list $cck $cd $sck $sd]
}
proc cal_run {d tag it caps} {
    global A vdd
    set m {}
    foreach p {ck d} { lappend m [sb::meas_slew ${p}r $p rise 1 $vdd 8n] [sb::meas_slew ${p}f $p fall 1 $vdd 8n] }
    set r [bench $d ${tag}_cal$it [dict get $caps ck] [dict get $caps d] {0 0 1 0 1 0} $m]
    return [dict map {p c} $caps {
        expr {$A(slew_edge) eq "rise" ? [sb::get $r ${p}r] : ([sb::get $r ${p}r] + [sb::get $r ${p}f]) / 2}
    }]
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
    }
    set r [bench $d $tag $cck $cd [pattern] $m]
    set out [dict create cell [dict get $d cell] netlist [dict get $d netlist] \
        extraction [wl::netlist_extraction [dict get $d netlist]] clk_slew_cap_fF [expr {$cck * 1e15}] d_slew_cap_fF [expr {$cd * 1e15}]]
    foreach k {ckr ckf dr df} { dict set out slew_${k}_ps [expr {[sb::get $r $k] * 1e12}] }
    dict set out clkq_rise_ps [expr {[sb::get $r tcq_r] * 1e12}]
    dict set out clkq_fall_ps [expr {[sb::get $r tcq_f] * 1e12}]
    foreach k {idle0 idle1 qr qf} { dict set out clk_charge_${k}_fF [expr {[sb::get $r qck_$k] / $vdd * 1e15}] }
    dict set out d_charge_rise_fF [expr {[sb::get $r qd_rise] / $vdd * 1e15}]
    foreach w $windows {
        lassign $w n k0 nc
        # the supply delivers -i(Vdut); E = VDD * charge
        dict set out energy_${n}_fJ [expr {-[sb::get $r q_$n] * $vdd / $nc * 1e15}]
    }
    # energy the D driver spends charging the D pin: C_D VDD^2 per rising D; rising D per cycle
    foreach {n rate} {idle0 0 idle1 0 act100 0.5 act50 0.25} {
        dict set out d_driver_energy_${n}_fJ [expr {$rate * [dict get $out d_charge_rise_fF] * $vdd * $vdd}]
    }
    return $out
}

# --- one measurement, in a process of its own (the parent runs five side by side) ---
set pins(ours) {CLK ck D d Q q VDD vdut VSS 0}
set pins(kit) {CLK ck D d Q q VDD vdut VSS 0 RESET_B vdut}
if {$A(_measure) ne ""} {
    lassign $A(_measure) who tag netlist
    set cellname [expr {$who eq "kit" ? $kitcell : $A(cell)}]
    set r [measure [dict create cell $cellname netlist $netlist pins $pins($who) dir [wl::rundir_abs $rd $tag]] $tag]
    dict set r pins $pins($who)
    dict set r netlist_md5 [string tolower [md5::md5 -hex -file $netlist]]
    wl::writefile [file join $rd $tag.json] $r
    exit 0
}

set t0 [clock milliseconds]
set kitgds [file join [wl::kit] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
sb::kit_subckts [file join $rd drivers.spice] {sg13g2_buf_1 sg13g2_mux4_1}
# both cells by the one recipe: views pex (the recipe's kind) and alt (the other kind)
if {[catch {wl::extract_gds $kitgds $kitcell [file join $rd kitext]} kitnets]} { wl::die $kitnets }
set net(kit,pex) [lindex $kitnets 0]; set net(kit,alt) [lindex $kitnets 1]
# and as KIT-NOTES measured it (the kit's Magic tech as installed, C only): the bench must
# reproduce those figures before its comparison is trusted
if {[catch {wl::extract_gds_kittech $kitgds $kitcell [file join $rd kitext_kittech]} net(kit,kittech)]} { wl::die $net(kit,kittech) }
foreach v {pex alt} {
    set net(ours,$v) [wl::view $A(cell) $v]
    if {![file exists $net(ours,$v)]} { wl::die "no netlist $net(ours,$v) (run make export)" }
}
set ext [wl::extraction]
set kind(pex) [dict get $ext recipe]; set kind(alt) [dict get $ext other]
set ok 1
set same {}
foreach v {pex alt} {
    set s [wl::recipe_same [list $net(ours,$v) $net(kit,$v)] $kind($v) why]
    dict set same $v [dict create kind $kind($v) same $s detail $why]
    if {!$s} { set ok 0; puts "recipe check ($v): $why" }
}
# tags: ours, kit (the recipe's kind), ours_alt, kit_alt (the other kind)
set jobs {}
foreach v {pex alt} {
    foreach who {ours kit} {
        set tag [expr {$v eq "pex" ? $who : "${who}_alt"}]
        set cmd [list [info nameofexecutable] [info script] --corner $corner --run_dir $rd --cell $A(cell) \
            --load $A(load) --slew $A(slew) --step $A(step) --slew_edge $A(slew_edge) \
            --_measure [list $who $tag $net($who,$v)]]
        lappend jobs [list $tag $cmd]
    }
}
lappend jobs [list kit_kittech [list [info nameofexecutable] [info script] --corner $corner --run_dir $rd --cell $A(cell) \
    --load $A(load) --slew $A(slew) --step $A(step) --slew_edge $A(slew_edge) \
    --_measure [list kit kit_kittech $net(kit,kittech)]]]
set codes [wl::parallel $jobs [wl::rundir_abs $rd jobs]]
dict for {tag code} $codes {
    set jf [file join $rd $tag.json]
    if {$code != 0 || ![file exists $jf]} { wl::die "compare: the $tag run failed (exit $code): $rd/jobs/$tag.log" }
    set res($tag) [wl::readfile $jf]
    puts "$tag: [dict map {k v} $res($tag) {expr {[string is double -strict $v] ? [format %.4g $v] : $v}}]"
}

# --- figures, kit reproduction, tables ---
# a cell's figures: CLK charge is the largest over the measured edges (states), idle energy the
# mean of D=0 and D=1 idle cycles (both kept in the json)
proc figures {r} {
    set ck [lmap k {idle0 idle1 qr qf} {dict get $r clk_charge_${k}_fF}]
    return [dict create \
        clk_charge_fF [tcl::mathfunc::max {*}$ck] \
        clkq_rise_ps [dict get $r clkq_rise_ps] clkq_fall_ps [dict get $r clkq_fall_ps] \
        energy_idle_fJ [expr {([dict get $r energy_idle0_fJ] + [dict get $r energy_idle1_fJ]) / 2}] \
        energy_act50_fJ [dict get $r energy_act50_fJ] energy_act100_fJ [dict get $r energy_act100_fJ] \
        d_charge_fF [dict get $r d_charge_rise_fF]]
}
# cell area from a LEF's SIZE (um2)
proc lef_area {lef cell} {
    set t [wl::readfile $lef]
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $t -> w h]} { wl::die "no SIZE of $cell in $lef" }
    return [expr {$w * $h}]
}
proc kit_reference {f} {
    set t [regsub -all {\s+} [wl::readfile $f] " "]
    if {![regexp {CLK pin charge/VDD ([0-9.]+) fF; CLK->Q ([0-9.]+) / ([0-9.]+) ps; energy per cycle ([0-9.]+) fJ idle, ([0-9.]+) fJ at 50 % data activity, ([0-9.]+) fJ at 100 %} $t -> c r f e0 e50 e100]} {
        wl::die "no kit register figures found in $f"
    }
    return [dict create clk_charge_fF $c clkq_rise_ps $r clkq_fall_ps $f energy_idle_fJ $e0 \
        energy_act50_fJ $e50 energy_act100_fJ $e100]
}
set units {clk_charge_fF fF clkq_rise_ps ps clkq_fall_ps ps energy_idle_fJ fJ energy_act50_fJ fJ energy_act100_fJ fJ
    d_charge_fF fF area_um2 um2}
set titles {clk_charge_fF "CLK pin charge / VDD" clkq_rise_ps "CLK->Q rise" clkq_fall_ps "CLK->Q fall"
    energy_idle_fJ "energy per cycle, idle" energy_act50_fJ "energy per cycle, 50 % data activity"
    energy_act100_fJ "energy per cycle, 100 % data activity" d_charge_fF "D pin charge / VDD (rising D)"
    area_um2 "cell area"}
set kindname {rc "R+C (extresist networks, every capacitance once)" c "C only"}
set area(ours) [lef_area [wl::view $A(cell) lef] $A(cell)]
set area(kit) [lef_area [file join [wl::kit] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] $kitcell]
foreach tag [array names res] {
    set fig($tag) [figures $res($tag)]
    dict set fig($tag) area_um2 $area([expr {[string match kit* $tag] ? "kit" : "ours"}])
}
# the written targets: each figure at most this many times the kit register's (spec: targets)
set targets [dict get [wl::spec] targets]
foreach n [dict keys $fig(ours)] { if {![dict exists $targets $n]} { wl::die "compare: spec targets has no $n" } }

# the kit register against KIT-NOTES, extracted as KIT-NOTES did (kit tech as installed, C only)
set ckit kit_kittech
set reff [expr {$A(kit_ref) eq "" ? [file join $wl::root tests fixtures kit-notes-register.md] : $A(kit_ref)}]
set ref [kit_reference $reff]
set repro {}
dict for {k v} $ref {
    set dev [expr {[dict get $fig($ckit) $k] / $v - 1}]
    dict set repro $k [dict create notes $v bench [dict get $fig($ckit) $k] dev_pct [expr {100 * $dev}]]
    if {abs($dev) > 0.03} { set ok 0 }
}

proc table {md_var o k} {
    upvar $md_var md
    global fig titles units
    global targets
    lappend md "| figure | $o | $k | $o / $k | target | met? |" "|---|---|---|---|---|---|"
    dict for {n ov} $fig($o) {
        set kv [dict get $fig($k) $n]
        set t [dict get $targets $n]
        lappend md [format "| %s (%s) | %.4g | %.4g | %.3f | <= %.2f x | %s |" [dict get $titles $n] [dict get $units $n] \
            $ov $kv [expr {$ov / $kv}] $t [expr {$ov <= $t * $kv ? "yes" : "no"}]]
    }
}
set figs {}
dict for {n ov} $fig(ours) {
    set kv [dict get $fig(kit) $n]
    set t [dict get $targets $n]
    lappend figs [json::write object name [json::write string $n] title [json::write string [dict get $titles $n]] \
        unit [json::write string [dict get $units $n]] ours $ov kit $kv better [expr {$ov < $kv ? "true" : "false"}] \
        target_ratio $t target [expr {$t * $kv}] met [expr {$ov <= $t * $kv ? "true" : "false"}] \
        ours_alt [dict get $fig(ours_alt) $n] kit_alt [dict get $fig(kit_alt) $n]]
}
set md [list "# $A(cell) vs $kitcell ($corner, [dict get $cdef vdd] V, [dict get $cdef temp] C)" "" \
    "Same bench for both: load [expr {$A(load) eq "cap" ? "11.13 fF capacitor (4 x sg13g2_mux4_1 A0, kit Liberty)" : "4 kit sg13g2_mux4_1 A0 inputs"}], 250 MHz," \
    "CLK and D driven by kit sg13g2_buf_1 with capacitors tuned to [expr {$A(slew) * 1000}] ps [expr {$A(slew_edge) eq "rise" ? "rising" : "mean"}] slews (20-80 %)." \
    "Energy: -VDD x the charge of a source feeding only the cell (includes charging the load). Lower is better for every figure; the target is the spec's (spec/corners.tcl: targets), a factor on the kit register's figure." \
    "" "## Both cells extracted by the recipe: [dict get $kindname $kind(pex)]" "" \
    "Every figure of the library (Liberty, datasheet, OPEN-FIGURES) comes from this kind. [dict get $same pex detail]." ""]
table md ours kit
lappend md "" "## Both cells extracted by the other kind: [dict get $kindname $kind(alt)]" "" \
    "The same layouts and capacitors without the resistance networks: the difference from the table above is what the wires' resistance does. [dict get $same alt detail]." ""
table md ours_alt kit_alt
lappend md "" [format "D driver energy for charging the D pin (C_D VDD^2 per rising D), not in the figures above: ours %.2f / %.2f fJ, kit %.2f / %.2f fJ per cycle at 50 / 100 %% activity." \
    [dict get $res(ours) d_driver_energy_act50_fJ] [dict get $res(ours) d_driver_energy_act100_fJ] [dict get $res(kit) d_driver_energy_act50_fJ] [dict get $res(kit) d_driver_energy_act100_fJ]]
lappend md "" "D pin charge / VDD (rising D): ours [format %.3g [dict get $res(ours) d_charge_rise_fF]] fF, kit [format %.3g [dict get $res(kit) d_charge_rise_fF]] fF. D drives gates only in both cells (no pass transistor), so the D driver's energy is reported beside the figures, not added to them." \
    "" "Kit reproduction (KIT-NOTES: the kit's Magic tech as installed, C only; this bench on the kit register extracted the same way): [join [lmap {k v} $repro {format "%s %+.2f %%" $k [dict get $v dev_pct]}] {, }]."
proc jdict {d} {
    json::write object {*}[dict map {k v} $d {expr {[string is double -strict $v] ? $v : [json::write string $v]}}]
}
proc jnest {d} { json::write object {*}[dict map {k v} $d {jdict $v}] }
set wins [lmap w $windows {lassign $w n k0 nc; json::write object name [json::write string $n] first $k0 cycles $nc}]
set bench [json::write object corner [json::write string $corner] vdd $vdd temp [dict get $cdef temp] \
    period_ns [expr {$period * 1e9}] first_edge_ns [expr {[edge 0] * 1e9}] step_ps $A(step) \
    load [json::write string $A(load)] load_fF [expr {$cload * 1e15}] slew_ps [expr {$A(slew) * 1000}] \
    slew_edge [json::write string $A(slew_edge)] \
    ck_source [json::write string [ck_source]] \
    pattern [json::write array {*}[pattern]] \
    d_change [json::write string "D for cycle k switches at edge(k) - period/2 with 50 ps ramps"] \
    windows [json::write array {*}$wins] \
    window_start [json::write string "edge(first) - period/2 - 0.5 ns"] \
    drivers [json::write string [file join $rd drivers.spice]]]
set cells {}
foreach tag [lsort [array names res]] {
    set r $res($tag)
    set p [dict get $r pins]; dict unset r pins
    set e [dict get $r extraction]; dict set r extraction [join $e " "]
    lappend cells $tag [json::write object {*}[dict map {k v} $r {expr {[string is double -strict $v] ? $v : [json::write string $v]}}] \
        pins [jdict $p]]
}
set json [json::write object corner [json::write string $corner] ok [expr {$ok ? "true" : "false"}] bench $bench \
    extraction [jnest $same] \
    figures [json::write array {*}$figs] \
    kit_reproduction [jnest $repro] \
    cells [json::write object {*}$cells]]
wl::writefile [file join $rd compare.json] $json\n
wl::writefile [file join $rd compare.md] [join $md \n]\n
puts [join $md \n]
set secs [expr {([clock milliseconds] - $t0) / 1000}]
wl::verdict compare $ok "both cells by one recipe per table: [expr {[dict get $same pex same] && [dict get $same alt same] ? "yes" : "NO"}]; kit reproduced within 3 % ([join [lmap {k v} $repro {format "%s %+.2f%%" $k [dict get $v dev_pct]}] {, }]); $secs s"
exit [expr {$ok ? 0 : 1}]
