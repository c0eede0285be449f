# Separate-supply energy cross-check of flow/compare.tcl (client row P-xcheck). Each cell of
# compare.json is re-simulated on its own bench where the cell's supply net is fed ONLY by a
# pre-charged capacitor (no ideal source on it); the energy of a window is the capacitor's loss
# C/2 (V0^2 - V1^2) / cycles, read from its voltage at the window edges, and must agree with the
# primary figures (-VDD integ i(Vdut) / cycles) cells.<who>.energy_<window>_fJ within --tol_pct.
# Drivers, load, slew capacitors, pattern and windows come from the json, not from compare's deck.
# Writes <run_dir>/energy_xcheck.md and energy_xcheck.json; exit 0 pass, 1 fail, 2 usage/tool.
#   tclsh flow/energy_xcheck.tcl --json build/compare/compare.json --run_dir D [--tol_pct 1.0]
source [file join [file dirname [info script]] lib spicebench.tcl]
package require cmdline
package require json
package require json::write

set opts {
    {json.arg "" "compare.json (with its bench object and per-cell pins)"}
    {run_dir.arg "" "run folder"}
    {tol_pct.arg 1.0 "largest allowed |capacitor / primary - 1| per window, %"}
    {cap_nF.arg 100 "supply capacitor, nF"}
    {cache_dir.arg "" "ngspice result cache (default <run_dir>/cache)"}
    {_run.arg "" "internal: run the deck <run_dir>/<name>/<name>.lines (one worker per cell)"}
}
set usage "tclsh flow/energy_xcheck.tcl --json compare.json --run_dir D \[--tol_pct 1.0\]"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
if {$A(run_dir) eq ""} { wl::die "--run_dir is required\n$usage" }
set rd [file normalize $A(run_dir)]
set cache [expr {$A(cache_dir) eq "" ? [file join $rd cache] : [file normalize $A(cache_dir)]}]

# worker: one ngspice run through the shared runner and its cache, then exit. Each cell has a
# folder of its own: the .spiceinit written beside each deck must not be rewritten under a
# starting ngspice by a neighbour.
if {$A(_run) ne ""} {
    set d [file join $rd $A(_run)]
    sb::run $d $A(_run) [split [string trimright [wl::readfile [file join $d $A(_run).lines]] \n] \n] $cache
    exit 0
}

if {$A(json) eq "" || ![file exists $A(json)]} { wl::die "no compare json '$A(json)'\n$usage" }
if {![string is double -strict $A(tol_pct)] || $A(tol_pct) <= 0} { wl::die "bad --tol_pct $A(tol_pct)" }
if {![string is double -strict $A(cap_nF)] || $A(cap_nF) <= 0} { wl::die "bad --cap_nF $A(cap_nF)" }
file mkdir $rd
set j [json::json2dict [wl::readfile $A(json)]]
foreach k {bench cells} { if {![dict exists $j $k]} { wl::die "$A(json) has no '$k' object" } }
set b [dict get $j bench]
foreach k {corner vdd period_ns first_edge_ns step_ps load load_fF ck_source pattern d_change windows window_start drivers} {
    if {![dict exists $b $k]} { wl::die "$A(json): bench has no '$k'" }
}
foreach who {ours kit} { if {![dict exists $j cells $who]} { wl::die "$A(json): no cell '$who'" } }
# numbers that enter the deck in one spelling (1.20 and 1.2 would make two cache keys)
set vdd [expr {double([dict get $b vdd])}]
if {abs($vdd - [dict get [wl::corner [dict get $b corner]] vdd]) > 1e-9} {
    wl::die "bench vdd $vdd differs from corner [dict get $b corner] of the spec"
}
set period [expr {[dict get $b period_ns] * 1e-9}]
set first [expr {[dict get $b first_edge_ns] * 1e-9}]
set step [expr {double([dict get $b step_ps])}]
set pat [lmap v [dict get $b pattern] {expr {int($v)}}]
# the two timing conventions are stated in words in the json: accept only the ones built here
if {![regexp {^D for cycle k switches at edge\(k\) - period/2 with ([0-9.]+) ps ramps$} [dict get $b d_change] -> ramp_ps]} {
    wl::die "unsupported d_change '[dict get $b d_change]'"
}
if {![regexp {^edge\(first\) - period/2 - ([0-9.]+) ns$} [dict get $b window_start] -> wpre_ns]} {
    wl::die "unsupported window_start '[dict get $b window_start]'"
}
set cap [expr {$A(cap_nF) * 1e-9}]

proc edge {k} { global first period; expr {$first + $k * $period} }
proc window_times {w} {
    global period wpre_ns
    set t0 [expr {[edge [dict get $w first]] - $period / 2 - $wpre_ns * 1e-9}]
    return [list $t0 [expr {$t0 + [dict get $w cycles] * $period}]]
}

# The capacitor-fed bench of one cell. Every port the primary tied to the cell's own supply net
# (VDD, and RESET_B of the kit register: gate terminals only, no path to another net) goes to vcap.
proc deck {who c} {
    global b vdd period step pat ramp_ps cap
    foreach k {netlist cell pins clk_slew_cap_fF d_slew_cap_fF} {
        if {![dict exists $c $k]} { wl::die "cell $who: no '$k' in the json" }
    }
    set pins [dict get $c pins]
    set supply [dict get $pins VDD]
    if {$supply in {0 vdrv vcap}} { wl::die "cell $who: VDD on '$supply', not a supply of its own" }
    set pins [dict map {p n} $pins {expr {$n eq $supply ? "vcap" : $n}}]
    # the shared head, without its ideal source on the cell's supply (our cell is not on vdut)
    set l [lsearch -all -inline -not -regexp [sb::head "$who capacitor-fed energy bench" [dict get $b corner] \
        [list [dict get $c netlist]] [dict get $b drivers]] {^Vdut\s}]
    lappend l {*}[sb::driven_pin [dict get $pins CLK] [dict get $b ck_source] [expr {[dict get $c clk_slew_cap_fF] * 1e-15}]]
    set times {}
    for {set k 0} {$k < [llength $pat]} {incr k} { lappend times [expr {[edge $k] - $period / 2}] }
    lappend l {*}[sb::driven_pin [dict get $pins D] [sb::pwl $times $pat $vdd [expr {$ramp_ps * 1e-12}]] [expr {[dict get $c d_slew_cap_fF] * 1e-15}]]
    lappend l [sb::instance Xdut [dict get $c netlist] [dict get $c cell] $pins]
    set q [dict get $pins Q]
    switch -- [dict get $b load] {
        cap  { lappend l "Cload $q 0 [expr {[dict get $b load_fF] * 1e-15}]" }
        mux4 {
            for {set i 0} {$i < 4} {incr i} {
                lappend l [sb::instance Xld$i [dict get $b drivers] sg13g2_mux4_1 \
                    [dict create X ld$i A0 $q A1 0 A2 0 A3 0 S0 0 S1 0 VDD vdrv VSS 0]]
            }
        }
        default { wl::die "unknown load '[dict get $b load]'" }
    }
    # the supply: a capacitor pre-charged to VDD by .ic (held there for the operating point)
    lappend l "Ccap vcap 0 $cap" ".ic v(vcap)=$vdd"
    lappend l ".tran ${step}p [expr {[edge [llength $pat]] + 0.5e-9}] 0 ${step}p"
    # .meas prints a found voltage with 7 digits (1 uV) but the window drops are about 1 uV: read
    # the drop from the pre-charge level instead (param results keep 6 digits of the drop itself)
    foreach w [dict get $b windows] {
        set n [dict get $w name]
        foreach i {0 1} t [window_times $w] {
            lappend l ".meas tran vc${i}_$n find v(vcap) at=$t" ".meas tran drop${i}_$n param='$vdd - vc${i}_$n'"
        }
    }
    # guard: nothing but the cell, the capacitor and the readings touches vcap
    foreach x $l {
        if {[regexp {(^|\s)vcap(\s|$)} $x] && ![regexp {^(Xdut|Ccap) } $x]} { wl::die "cell $who: vcap also on '$x'" }
    }
    return $l
}

set t0 [clock milliseconds]
set cells [lsort [dict keys [dict get $j cells]]]
foreach who $cells {
    wl::writefile [file join $rd $who $who.lines] [join [deck $who [dict get $j cells $who]] \n]\n
}
# the primary figures are of the files as compare found them: a netlist re-exported since would
# compare two different circuits. By content when the json records it (cells.<who>.netlist_md5),
# else by time (a netlist rewritten while compare ran is not caught that way)
foreach f [list [dict get $b drivers] {*}[lmap who $cells {dict get $j cells $who netlist}]] {
    if {![file exists $f]} { wl::die "no $f (named in $A(json))" }
    if {[file mtime $f] > [file mtime $A(json)]} { wl::die "$f is newer than $A(json): re-run compare" }
}
set identity md5
foreach who $cells {
    if {![dict exists $j cells $who netlist_md5]} { set identity time; continue }
    set f [dict get $j cells $who netlist]
    if {[string tolower [md5::md5 -hex [wl::readfile $f]]] ne [string tolower [dict get $j cells $who netlist_md5]]} {
        wl::die "$f is not the netlist compare measured (md5 differs from $A(json)): re-run compare"
    }
}
# run the cells side by side, never more ngspice runs (one thread each) than nproc
set before [llength [glob -nocomplain -directory $cache *.log]]
set jobs [lmap who $cells {
    list $who [list [info nameofexecutable] [info script] --_run $who --run_dir $rd --cache_dir $cache]
}]
set failed {}
dict for {who code} [wl::parallel $jobs [wl::rundir_abs $rd jobs]] {
    if {$code != 0} { lappend failed "$who (exit $code, see $rd/jobs/$who.log)" }
}
if {[llength $failed]} { wl::die "capacitor bench failed: [join $failed {; }]" }
set runs [expr {[llength [glob -nocomplain -directory $cache *.log]] - $before}]

# energies from the capacitor's voltages
set ok 1
set worst 0; set worst_bias 0; set worst_res 0
set rows {}
set out_cells {}
foreach who $cells {
    set c [dict get $j cells $who]
    set r [sb::meas [file join $rd $who $who.log]]
    foreach w [dict get $b windows] {
        set n [dict get $w name]
        # the drops d0, d1 below VDD at the window edges and their reading resolution (half a
        # unit of the last printed digit)
        set d {}; set res 0
        foreach i {0 1} {
            set s [sb::get $r drop${i}_$n]
            if {![regexp {^([-+]?[0-9]+)(?:\.([0-9]*))?[eE]([-+]?[0-9]+)$} $s -> ip fp ex]} {
                wl::die "cell $who: no drop of v(vcap) at the $n window edge: see $rd/$who/$who.log"
            }
            lappend d $s
            set res [expr {$res + 0.5 * 10.0 ** ($ex - [string length $fp])}]
        }
        lassign $d d0 d1
        set v0 [expr {$vdd - $d0}]; set v1 [expr {$vdd - $d1}]
        # a capacitor that gained charge: something else feeds vcap (the guard above forbids it)
        if {$d1 <= $d0} { wl::die "cell $who: v(vcap) did not fall over window $n ($d0 -> $d1 V below VDD)" }
        set nc [dict get $w cycles]
        # C/2 (V0^2 - V1^2), written without the cancellation of two squares near VDD^2
        set e [expr {$cap / 2 * ($d1 - $d0) * ($v0 + $v1) / $nc * 1e15}]
        set res_pct [expr {100 * $res / ($d1 - $d0)}]
        set worst_res [expr {max($worst_res, $res_pct)}]
        set key energy_${n}_fJ
        if {![dict exists $c $key]} { wl::die "cell $who: no primary figure $key" }
        set p [dict get $c $key]
        set diff [expr {100 * ($e / $p - 1)}]
        # droop bias: the cell runs at the mean capacitor voltage, not VDD; dynamic energy goes
        # as V^2 (charge as V, delivered at V), so E_cap / E_primary - 1 ~ 2 (Vmean / VDD - 1)
        set bias [expr {200 * (($v0 + $v1) / 2 / $vdd - 1)}]
        set worst [expr {max($worst, abs($diff))}]
        set worst_bias [expr {max($worst_bias, abs($bias))}]
        if {abs($diff) > $A(tol_pct)} { set ok 0 }
        lappend rows [format "| %s | %s | %.4f | %.4f | %+.3f | %.4f | %.4f | %+.5f | %.5f |" \
            $who $n $p $e $diff [expr {$d0 * 1e6}] [expr {$d1 * 1e6}] $bias $res_pct]
        dict set out_cells $who $n [json::write object primary_fJ $p capacitor_fJ $e diff_pct $diff \
            drop0_V $d0 drop1_V $d1 droop_bias_pct $bias resolution_pct $res_pct]
    }
}
# the bench must be able to see a 1 % difference: droop bias under a tenth of the tolerance,
# reading resolution under a hundredth
set bench_ok [expr {$worst_bias <= $A(tol_pct) / 10.0 && $worst_res <= $A(tol_pct) / 100.0}]
if {!$bench_ok} { set ok 0 }
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

set md [list "# Separate-supply energy cross-check ([dict get $b corner], $vdd V)" "" \
    "Each cell fed only by a [format %g $A(cap_nF)] nF capacitor pre-charged to $vdd V (.ic), no source on its supply net." \
    "Energy per cycle of a window = C/2 (V0^2 - V1^2) / cycles, V0 and V1 the capacitor voltage at the window" \
    "edges (V = VDD - drop), against the primary figure of [file normalize $A(json)]" \
    "(-VDD integ i(Vdut) / cycles). Allowed: $A(tol_pct) %. Netlists the same as compare's: checked by [expr {$identity eq "md5" ? "md5" : "file time only (the json has no netlist_md5)"}]." \
    "Droop bias estimate 2 (Vmean / VDD - 1): at most [format %.5f $worst_bias] % (must stay under [expr {$A(tol_pct) / 10.0}] %);" \
    "reading resolution of V0 - V1: at most [format %.5f $worst_res] % (must stay under [expr {$A(tol_pct) / 100.0}] %)." \
    "" "| cell | window | primary fJ | capacitor fJ | diff % | drop at V0 uV | drop at V1 uV | droop bias % | resolution % |" \
    "|---|---|---|---|---|---|---|---|---|" \
    {*}$rows "" "ngspice runs: $runs (others from the cache $cache); [format %.1f $secs] s."]
wl::writefile [file join $rd energy_xcheck.md] [join $md \n]\n
wl::writefile [file join $rd energy_xcheck.json] [json::write object \
    json [json::write string [file normalize $A(json)]] tol_pct $A(tol_pct) cap_nF $A(cap_nF) \
    worst_diff_pct $worst worst_droop_bias_pct $worst_bias worst_resolution_pct $worst_res \
    ngspice_runs $runs seconds $secs pass [expr {$ok ? "true" : "false"}] \
    cells [json::write object {*}[concat {*}[lmap who $cells {list $who [json::write object {*}[dict get $out_cells $who]]}]]]]\n
puts [join $md \n]
wl::verdict energy_xcheck $ok [format "capacitor vs primary energy, %d windows x %d cells: worst %.3f %% (%.2f %% allowed); droop bias <= %.5f %%, resolution <= %.5f %%%s; %d ngspice runs, %.1f s" \
    [llength [dict get $b windows]] [llength $cells] $worst $A(tol_pct) $worst_bias $worst_res \
    [expr {$bench_ok ? "" : " (bench not fine enough)"}] $runs $secs]
exit [expr {$ok ? 0 : 1}]
