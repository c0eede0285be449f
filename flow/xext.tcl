# Cross-check of our extraction recipe with a second extractor (klayout-pex, 2.5D, capacitance
# only), net by net: each net's total capacitance (to ground plus every coupling capacitor it
# touches, summed over all R-pieces NET, NET.t0, NET.n1 ... of the recipe netlist) against kpex's.
#   tclsh flow/xext.tcl --cell C --gds G --netlist RECIPE.spice [--lvs_netlist L.spice]
#       [--cdl X.cdl] --run_dir D [--tol_pct P --tol_fF F] [--kpex_netlist K.spice]
# Nets are paired by connectivity (flow/xext_match.py, KLayout's NetlistComparer), never by name.
# --cdl: a CDL holding the cell's subckt with M lines (default: the library cell's own, else the
# kit's stdcell CDL); the subckt is copied into D for kpex. --kpex_netlist: use this kpex netlist
# instead of running kpex (test cases). kpex comes from flow/kpex_install.sh ($WL_KPEX_VENV).
# Writes D/xext.md and D/xext.json. FAIL when a signal net is past the tolerance, or when a net
# cannot be paired (unpaired or only ambiguously paired); exit 0 pass, 1 fail, 2 usage/kit/tool.
source [file join [file dirname [info script]] lib extraction.tcl]
package require cmdline
package require json::write

# Tolerance: |recipe - kpex| <= max(15 % of kpex, 0.05 fF). Both tools use the same capiche
# coefficients (area, perimeter, overlap, side-overlap, sidewall); on test wires, plates and
# overlaps they agree within 2 % (5 % on a 0.02 fF crossing). Same-layer sidewall coupling was the
# one difference: Magic 8.3.629 applies the full coefficient, kpex (and Magic from 8.3.679) half
# (10 um of Metal1 at 0.18 um: 2.21 / 1.17 fF, Sakurai-Tamaru 1.08 fF); the recipe halves it
# (wl::extract_tech). Then the 32 signal nets of wl_etl2_1 and sg13g2_dfrbpq_1 agree within 10.3 %
# (VG +0.20 fF: Magic gives each gate's poly ~30 aF more to substrate) and tiny nets within
# 0.003 fF: 15 % is 1.5 x the worst of them, and a net of 0.3 fF or more off by a factor of 2
# (+100 % / -50 %, >= 0.15 fF) is always caught. With the full coefficient 24 of the 32 nets were
# 15-76 % above kpex. Supply nets are reported, not gated: they are ideal sources in every bench,
# and each capacitor touching them is already gated at its signal end; their totals add only
# rail-to-rail and well terms (and VSS, the substrate node, sums every net's ground capacitance a
# second time).
set opts {
    {cell.arg "" "cell name"}
    {gds.arg "" "GDS holding the cell (default: the library cell's exported GDS)"}
    {netlist.arg "" "recipe netlist (Magic, R+C; default: the library cell's pex view)"}
    {lvs_netlist.arg "" "recipe netlist without parasitics, for pairing the nets (default: the recipe netlist, pieces merged)"}
    {cdl.arg "" "CDL with the cell's subckt (M lines)"}
    {run_dir.arg "" "run folder (default build/xext/<cell>)"}
    {tol_pct.arg 15 "tolerance, % of kpex's value"}
    {tol_fF.arg 0.05 "tolerance floor, fF"}
    {supplies.arg "" "supply nets, reported but not gated (default: the cell's power/ground pins, else VDD VSS)"}
    {kpex_netlist.arg "" "kpex netlist to use instead of running kpex"}
}
set usage "tclsh flow/xext.tcl --cell C --gds G --netlist RECIPE.spice --run_dir D \[options\]"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
if {$A(cell) eq ""} { wl::die "usage: $usage" }
set cell $A(cell)
set k [wl::kit]
set libcell [expr {$cell in [wl::cells]}]
lassign [wl::cell_gds_and_dir xext $cell $A(gds) $A(run_dir)] gds rd
set recipe [expr {$A(netlist) ne "" ? [file normalize $A(netlist)] : [wl::view $cell pex]}]
if {![file exists $recipe]} { wl::die "no recipe netlist $recipe" }
foreach o {tol_pct tol_fF} {
    if {![string is double -strict $A($o)] || $A($o) < 0} { wl::die "--$o must be a number >= 0" }
}

namespace eval xext {}

# The cell's subckt from a CDL (the kit's holds every stdcell) into the run folder, for kpex.
proc xext::subckt_cdl {src cell dst} {
    set out {}; set in 0
    foreach l [split [wl::readfile $src] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> n]} { set in [expr {$n eq $cell}] }
        if {$in} { lappend out $l }
        if {$in && [regexp -nocase {^\s*\.ends} $l]} break
    }
    if {![llength $out]} { wl::die "no subckt $cell in $src" }
    if {![llength [lsearch -all -regexp $out {^\s*[Mm]}]]} { wl::die "$src: subckt $cell has no M lines (kpex wants an M-line CDL)" }
    wl::writefile $dst [join $out \n]\n
    return $dst
}

proc xext::kpex_exe {} {
    set v [expr {[info exists ::env(WL_KPEX_VENV)] && $::env(WL_KPEX_VENV) ne "" ? $::env(WL_KPEX_VENV) : [file join $wl::build venv-kpex]}]
    set exe [file join $v bin kpex]
    if {![file executable $exe]} { wl::die "kpex not installed: no $exe (run bash flow/kpex_install.sh)" }
    return $exe
}

# --- kpex's netlist ---
set kpex_s ""
if {$A(kpex_netlist) ne ""} {
    set knet [file normalize $A(kpex_netlist)]
    if {![file exists $knet]} { wl::die "no kpex netlist $knet" }
} else {
    if {$A(cdl) ne ""} { set cdl [file normalize $A(cdl)] } elseif {$libcell} {
        set cdl [file join [wl::celldir $cell] $cell.cdl]
    } else { set cdl [file join $k libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl] }
    if {![file exists $cdl]} { wl::die "no CDL $cdl" }
    set sch [xext::subckt_cdl $cdl $cell [file join $rd $cell.cdl]]
    set exe [xext::kpex_exe]
    set kd [file join $rd kpex]
    file delete -force $kd
    set t0 [clock milliseconds]
    set rc [wl::run [file join $rd kpex.log] $exe extract --pdk ihp-sg13g2 --2.5D --threads 1 --mode CC \
                --tool-version-checks off --gds $gds --cell $cell --schematic $sch --out-dir $kd]
    set kpex_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    # kpex's folder is <GDS library name>__<cell>
    set knet [lindex [glob -nocomplain [file join $kd * ${cell}_k25d_pex_netlist.spice]] 0]
    if {$rc != 0 || $knet eq ""} { wl::die "kpex failed (exit $rc, no netlist): see $rd/kpex.log" }
    puts [format "kpex %s: %.1f s" $cell $kpex_s]
}

# --- pair the nets ---
set pj [file join $rd pairs.json]
set mfile [expr {$A(lvs_netlist) ne "" ? [file normalize $A(lvs_netlist)] : $recipe}]
set rc [wl::run [file join $rd match.log] $::env(PYTHON_EXE) [file join $wl::root flow xext_match.py] \
            --cell $cell --a $mfile --b $knet --out $pj --collapse_a [expr {$A(lvs_netlist) eq ""}]]
if {$rc != 0 || ![file exists $pj]} { wl::die "net pairing failed (exit $rc): [wl::readfile [file join $rd match.log]]" }
package require json
set P [json::json2dict [wl::readfile $pj]]

# --- totals and the table ---
lassign [wl::net_totals $recipe $cell] rtot rbad rself
lassign [wl::net_totals $knet $cell] ktot kbad kself
if {[llength $rbad]} { wl::die "recipe netlist: R lines between different nets: [join $rbad {; }]" }
set supplies $A(supplies)
if {$supplies eq "" && $libcell} {
    dict for {p d} [dict get [wl::cell $cell] pins] { if {[dict get $d use] in {power ground}} { lappend supplies $p } }
}
if {$supplies eq ""} { set supplies {VDD VSS} }
set supplies [lmap s $supplies {wl::net_key $s}]

set rows {}; set nbad 0; set problems {}; set rseen {}; set kseen {}
foreach p [dict get $P pairs] {
    lassign $p a b st
    set ka [wl::net_key $a]; set kb [wl::net_key $b]
    lappend rseen $ka; lappend kseen $kb
    set rn [expr {[dict exists $rtot $ka] ? [lindex [dict get $rtot $ka] 0] : $a}]
    set kn [expr {[dict exists $ktot $kb] ? [lindex [dict get $ktot $kb] 0] : $b}]
    set rv [expr {[dict exists $rtot $ka] ? [lindex [dict get $rtot $ka] 1] : 0.0}]
    set kv [expr {[dict exists $ktot $kb] ? [lindex [dict get $ktot $kb] 1] : 0.0}]
    set d [expr {$rv - $kv}]
    set pct [expr {$kv > 0 ? 100.0 * $d / $kv : ($d == 0 ? 0.0 : "inf")}]
    set lim [expr {max($A(tol_pct) / 100.0 * $kv, $A(tol_fF))}]
    set supply [expr {$ka in $supplies}]
    set within [expr {abs($d) <= $lim}]
    if {$st ne "match"} {
        set within 0
        lappend problems "$rn ~ $kn paired only as '$st'"
    }
    # a pairing netlist (--lvs_netlist) whose names are not the recipe netlist's
    foreach {kk tot side n} [list $ka $rtot recipe $a $kb $ktot kpex $b] {
        if {![dict exists $tot $kk]} { set within 0; lappend problems "the $side netlist has no net $n" }
    }
    if {!$within && !$supply} { incr nbad }
    lappend rows [dict create net $rn kpex_net $kn recipe_fF $rv kpex_fF $kv diff_fF $d diff_pct $pct \
                      limit_fF $lim within $within supply $supply pairing $st]
}
# every net of either netlist must be paired (a recipe net the comparer never saw, e.g. a piece
# whose base name is no net of the LVS netlist, counts too)
foreach {tot seen side} [list $rtot $rseen recipe $ktot $kseen kpex] {
    dict for {kk v} $tot {
        if {$kk ni $seen} { lappend problems "$side net [lindex $v 0] ([format %.3f [lindex $v 1]] fF) not paired" }
    }
}
foreach n [dict get $P unmatched_a] { if {[wl::net_key $n] ni [dict keys $rtot]} { lappend problems "recipe net $n not paired" } }
foreach n [dict get $P unmatched_b] { if {[wl::net_key $n] ni [dict keys $ktot]} { lappend problems "kpex net $n not paired" } }
if {![dict get $P equivalent]} { lappend problems "the two netlists are not equivalent (devices or nets differ; see $rd/match.log)" }

set rows [lsort -command {apply {{a b} {string compare [dict get $a net] [dict get $b net]}}} $rows]
set sum_r 0.0; set sum_k 0.0
foreach r $rows { set sum_r [expr {$sum_r + [dict get $r recipe_fF]}]; set sum_k [expr {$sum_k + [dict get $r kpex_fF]}] }
# (format inside expr would lose the sign and the digits again)
set f3 {apply {{x {f %.3f}} {if {[string is double -strict $x]} { return [format $f $x] }; return $x}}}
set md "# Capacitance per net: recipe vs kpex, $cell\n\nrecipe: `$recipe`  \nkpex: `$knet`  \n"
append md "tolerance: max($A(tol_pct) % of kpex, $A(tol_fF) fF); supply nets ([join $supplies {, }]) reported, not gated\n\n"
append md "| net | kpex net | recipe fF | kpex fF | diff fF | diff % | limit fF | within? |\n|---|---|---|---|---|---|---|---|\n"
foreach r $rows {
    set w [expr {[dict get $r within] ? "yes" : "no"}]
    if {[dict get $r supply]} { append w " (supply, not gated)" }
    if {[dict get $r pairing] ne "match"} { append w " ([dict get $r pairing])" }
    append md [format "| %s | %s | %s | %s | %+.3f | %s | %s | %s |\n" [dict get $r net] [dict get $r kpex_net] \
        [{*}$f3 [dict get $r recipe_fF]] [{*}$f3 [dict get $r kpex_fF]] [dict get $r diff_fF] \
        [{*}$f3 [dict get $r diff_pct] %+.1f] \
        [{*}$f3 [dict get $r limit_fF]] $w]
}
append md [format "\nsum over the nets (each coupling capacitor counted at both ends): recipe %.3f fF, kpex %.3f fF\n" $sum_r $sum_k]
append md [format "capacitors with both ends on one net (not counted): recipe %.3f fF, kpex %.3f fF\n" $rself $kself]
if {[llength $problems]} { append md "\n## Not paired\n\n" [join [lmap p $problems {string cat "- " $p}] \n] \n }
wl::writefile [file join $rd xext.md] $md

set jrows [lmap r $rows {
    json::write object net [json::write string [dict get $r net]] kpex_net [json::write string [dict get $r kpex_net]] \
        recipe_fF [dict get $r recipe_fF] kpex_fF [dict get $r kpex_fF] diff_fF [dict get $r diff_fF] \
        diff_pct [expr {[string is double -strict [dict get $r diff_pct]] ? [dict get $r diff_pct] : [json::write string [dict get $r diff_pct]]}] \
        limit_fF [dict get $r limit_fF] within [expr {[dict get $r within] ? true : false}] \
        supply [expr {[dict get $r supply] ? true : false}] pairing [json::write string [dict get $r pairing]]
}]
wl::writefile [file join $rd xext.json] [json::write object cell [json::write string $cell] \
    recipe [json::write string $recipe] kpex [json::write string $knet] \
    kpex_seconds [expr {$kpex_s eq "" ? "null" : $kpex_s}] tol_pct $A(tol_pct) tol_fF $A(tol_fF) \
    nets [json::write array {*}$jrows] problems [json::write array {*}[lmap p $problems {json::write string $p}]]]\n

set ok [expr {$nbad == 0 && ![llength $problems]}]
set worst ""
foreach r $rows {
    if {[dict get $r supply]} continue
    set l [dict get $r limit_fF]; set d [expr {abs([dict get $r diff_fF])}]
    set m [expr {$l > 0 ? $d / $l : ($d > 0 ? 1e300 : 0.0)}]
    if {$worst eq "" || $m > [lindex $worst 0]} { set worst [list $m [dict get $r net] [dict get $r diff_fF] [dict get $r diff_pct]] }
}
set detail [format "%d nets, %d past max(%s %%, %s fF), %d not paired" [llength $rows] $nbad $A(tol_pct) $A(tol_fF) [llength $problems]]
if {$worst ne ""} { append detail [format "; worst %s %+.3f fF (%s %%)" [lindex $worst 1] [lindex $worst 2] [{*}$f3 [lindex $worst 3] %+.1f]] }
if {[llength $problems]} { append detail "; [lindex $problems 0]" }
wl::verdict "xext $cell" $ok $detail
exit [expr {!$ok}]
