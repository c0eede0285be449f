# The extraction recipe cross-checked with a second extractor (flow/xext.tcl: klayout-pex 2.5D,
# capacitance per net, nets paired by connectivity):
#   every library cell (its exported GDS, pex and LVS netlists, its CDL) and the kit register
#   sg13g2_dfrbpq_1 (kit GDS, extracted here by flow/extract.tcl, its subckt of the kit CDL);
#   just-past cases on copies of both recipe netlists carrying kpex's own capacitors (so every net
#   agrees), reusing the real kpex netlists: one net 5 % of its limit past the tolerance, above
#   and below (must fail), 5 % inside, above and below (must pass), on the relative limit and on
#   the floor (a net small enough for the floor to rule; below only where it has enough capacitance
#   to VSS to give up), the unchanged copy (must pass),
#   and a device terminal moved to a new net, so the netlists no longer pair (must fail).
# Without kpex (flow/kpex_install.sh) the file fails, saying so.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] cases xext_cases.tcl]
package require json
set t0 [clock seconds]
set xext [list [info nameofexecutable] [file join $wl::root flow xext.tcl]]
set k [wl::kit]

set venv [expr {[info exists ::env(WL_KPEX_VENV)] && $::env(WL_KPEX_VENV) ne "" ? $::env(WL_KPEX_VENV) : [file join $wl::build venv-kpex]}]
if {![file executable [file join $venv bin kpex]]} {
    t::check kpex_installed 0 "kpex not installed: no [file join $venv bin kpex] (run bash flow/kpex_install.sh)"
    exit 0
}

# one real run: {recipe kpex-netlist pairs.json json-dict}, or {} when xext.tcl wrote no table
proc real {cell args} {
    global xext
    set dir [t::casedir xext $cell real]
    lassign [t::gate {*}$xext --cell $cell --run_dir $dir {*}$args] code out
    t::check "xext $cell" [expr {$code == 0}] "exit $code; [t::last $out]"
    set jf [file join $dir xext.json]
    if {$code > 1 || ![file exists $jf]} { return {} }
    set j [json::json2dict [wl::readfile $jf]]
    puts [format "INFO kpex %s: %s s" $cell [dict get $j kpex_seconds]]
    return [list [dict get $j recipe] [dict get $j kpex] [file join $dir pairs.json] $j]
}

set runs {}
foreach cell [wl::cells] {
    lappend runs $cell [real $cell --lvs_netlist [wl::view $cell lvs]]
}
set kc sg13g2_dfrbpq_1
set kgds [file join $k libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set ed [t::casedir xext $kc extract]
lassign [t::gate [info nameofexecutable] [file join $wl::root flow extract.tcl] --gds $kgds --cell $kc --run_dir $ed] code out
t::check "extract $kc" [expr {$code == 0 && [file exists $ed/$kc.pex.spice]}] "exit $code; [t::last $out]"
if {$code == 0} { lappend runs $kc [real $kc --gds $kgds --netlist $ed/$kc.pex.spice] }

# the cases, on each real run that produced a table
foreach {cell r} $runs {
    if {![llength $r]} { t::check "xext $cell cases" 0 "no table from the real run"; continue }
    lassign $r recipe knet pairs j
    set gdsarg [expr {$cell eq $kc ? [list --gds $kgds] : {}}]
    set tol_pct [dict get $j tol_pct]; set tol_fF [dict get $j tol_fF]
    # the net: the signal net of most capacitance in kpex whose capacitors to VSS can give up
    # 1.05 x its limit (for the case below the tolerance)
    set vss_of {}
    foreach l [split [wl::readfile $knet] \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)f$} $l -> a b v] || "VSS" ni [list $a $b]} continue
        set o [string map {\\ ""} [expr {$a eq "VSS" ? $b : $a}]]
        dict set vss_of $o [expr {([dict exists $vss_of $o] ? [dict get $vss_of $o] : 0) + $v}]
    }
    # the relative limit: the signal net of most capacitance in kpex whose capacitors to VSS can
    # give up 1.05 x its limit; the floor (tol_fF): the net under the floor with most to VSS
    set net ""; set best -1; set fnet ""; set fbest -1
    foreach row [dict get $j nets] {
        if {[dict get $row supply] eq "true"} continue
        set kv [dict get $row kpex_fF]
        set lim [expr {max($tol_pct / 100.0 * $kv, $tol_fF)}]
        set kn [string map {\\ ""} [dict get $row kpex_net]]
        set g [expr {[dict exists $vss_of $kn] ? [dict get $vss_of $kn] : 0}]
        if {$tol_pct / 100.0 * $kv >= $tol_fF && $kv > $best && $g >= 1.05 * $lim} {
            set net [dict get $row net]; set best $kv; set limit $lim
        }
        if {$tol_pct / 100.0 * $kv < $tol_fF && $g > $fbest} { set fnet [dict get $row net]; set fbest $g }
    }
    if {$net eq ""} { t::check "xext $cell cases" 0 "no signal net with enough capacitance to VSS"; continue }
    set dir [t::casedir xext $cell cases]
    set cases [list exact $net 0 pass "kpex's capacitors on the recipe's pieces"]
    foreach {name f expect} {over 1.05 fail under -1.05 fail in_over 0.95 pass in_under -0.95 pass} {
        lappend cases $name $net [expr {$f * $limit}] $expect [format "%s %+.4f fF (limit %.4f fF, %s %% of kpex)" $net [expr {$f * $limit}] $limit $tol_pct]
    }
    if {$fnet ne ""} {
        foreach {name f expect} {floor_over 1.05 fail floor_under -1.05 fail floor_in_over 0.95 pass floor_in_under -0.95 pass} {
            # a net below the floor can lose only what it has to VSS
            if {$f < 0 && $fbest < abs($f) * $tol_fF} continue
            lappend cases $name $fnet [expr {$f * $tol_fF}] $expect [format "%s %+.4f fF (limit %.4f fF, the floor)" $fnet [expr {$f * $tol_fF}] $tol_fF]
        }
    }
    foreach {name n d expect what} $cases {
        set f [xcase::write $recipe $knet $pairs [file join $dir $name.spice] $n $d]
        t::must_$expect "xext $cell case $name: $what" {*}$xext --cell $cell {*}$gdsarg --netlist $f \
            --kpex_netlist $knet --run_dir [file join $dir $name]
    }
    # unpaired: the recipe copy's own nets are used for the pairing (no --lvs_netlist)
    set f [xcase::write $recipe $knet $pairs [file join $dir cut.spice] $net 0 1]
    lassign [t::gate {*}$xext --cell $cell {*}$gdsarg --netlist $f --kpex_netlist $knet --run_dir [file join $dir cut]] code out
    t::check "xext $cell case cut: a terminal of $net on a new net" \
        [expr {$code == 1 && [regexp {[1-9]\d* not paired} [t::last $out]]}] "exit $code (1 and nets not paired expected); [t::last $out]"
}
puts "INFO t_16 time: [expr {[clock seconds] - $t0}] s"
exit 0
