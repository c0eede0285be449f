# LVS gates on wl_etl2_1, both tools (flow/lvs_netgen.tcl on Magic's LVS netlist, flow/lvs_klayout.tcl
# on the GDS), against the hand-written CDL. The LVS gate is a match only when both tools say match
# (lvs_match); each tool's verdict is checked on its own as well:
#   the real cell matches in both;
#   damaged copies (tests/cases/cell_*.tcl, made in build/tests/lvs_cell/<case>/) are caught by both:
#     no_contact  the only contact of a node removed (the footer gate bar's poly contact, MNF1-9),
#     swap_d_clk  D and CLK labels swapped,
#     cut_ckd     an inner node (CKD) cut in two;
#   just past on the property side: a copy of the CDL with one W 0.01 um off (MND 0.90 -> 0.91 um,
#   written here) fails both, the true CDL passes (above);
#   the property gates (issue 7; tests/cases/lvs_props.tcl): MNO's W or L changed in CDL copies.
#   netgen's kit setup tolerates 1 % (to the mean of both values): W +0.5 % passes, +1.5 % and -1.5 %
#   fail. The KLayout deck has no tolerance: W +5 nm and -5 nm (one grid step, inside netgen's 1 %)
#   fail it, so the LVS gate fails them although netgen alone matches; L +5 nm fails both.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] cases cell_cases.tcl]
source [file join [file dirname [info script]] cases lvs_props.tcl]
set cell wl_etl2_1
set netgen [list [info nameofexecutable] [file join $wl::root flow lvs_netgen.tcl]]
set klay   [list [info nameofexecutable] [file join $wl::root flow lvs_klayout.tcl]]
set cdl [file join [wl::celldir $cell] $cell.cdl]

# one tool on one case: {exit-code last-output-line seconds}; both scripts exit 0 match, 1 mismatch,
# 2 usage or kit error (netgen and run_lvs.py themselves exit 0 on a mismatch: the scripts read the
# verdict from the reports)
proc lvs_run {tool cell layout cdl dir} {
    global netgen klay
    set t0 [clock milliseconds]
    if {$tool eq "netgen"} {
        lassign [t::gate {*}$netgen --cell $cell --layout $layout --cdl $cdl --run_dir [file join $dir netgen]] code out
    } else {
        lassign [t::gate {*}$klay --cell $cell --gds $layout --cdl $cdl --run_dir [file join $dir klayout]] code out
    }
    return [list $code [t::last $out] [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]]
}
# the LVS gate: a match only when netgen and KLayout both say match
proc lvs_match {ng kl} { return [expr {[lindex $ng 0] == 0 && [lindex $kl 0] == 0}] }
# one tool's verdict against the expected one (exit 2 is a usage/kit error, never a caught case)
proc verdict_ok {r expect} { return [expr {[lindex $r 0] == ($expect eq "pass" ? 0 : 1)}] }
proc verdict_text {r} { lassign $r code last secs; return "exit $code in $secs s; $last" }

proc both {what expect cell spice gds cdl dir} {
    set ng [lvs_run netgen $cell $spice $cdl $dir]
    set kl [lvs_run klayout $cell $gds $cdl $dir]
    t::check "lvs-netgen $cell: $what" [verdict_ok $ng $expect] [verdict_text $ng]
    t::check "lvs-klayout $cell: $what" [verdict_ok $kl $expect] [verdict_text $kl]
    return [list $ng $kl]
}

lassign [both "real cell" pass $cell [wl::view $cell lvs] [wl::view $cell gds] $cdl [t::casedir lvs_cell real]] ng kl
t::check "lvs $cell: real cell" [lvs_match $ng $kl] "LVS gate: match (netgen and KLayout)"

foreach {case what} {
    cell_no_contact "only contact of the footer gates (MNF1-9) removed"
    cell_swap_d_clk "D and CLK labels swapped"
    cell_cut_ckd    "CKD wire cut in two"
} {
    set dir [cellcase::make lvs_cell $case $cell]
    both $what fail $cell [file join $dir $cell.lvs.spice] [file join $dir $cell.gds] $cdl $dir
}

# one property error: MND's width 0.01 um off in a copy of the CDL
set dir [t::casedir lvs_cell w_off]
set txt [wl::readfile $cdl]
set n [regsub -line {^(MND\s.*\sW=)0\.90u} $txt {\10.91u} bad]
t::check "lvs $cell: W-off CDL written" [expr {$n == 1}] "$n line(s) changed"
set badcdl [file join $dir $cell.w_off.cdl]
wl::writefile $badcdl $bad
both "MND W 0.91u in the CDL (0.90u drawn)" fail $cell [wl::view $cell lvs] [wl::view $cell gds] $badcdl $dir

# The property gates on MNO (the output NMOS, W 0.74 L 0.13 um, parallel to no other device; values
# derived from the CDL). Columns: case, property, new value, label, netgen's verdict, KLayout's
# verdict (- : not run; netgen alone decides the percent cases, and KLayout runs take seconds each).
set dev NO
lassign [lvsprop::device $txt $dev] model w0 l0
foreach {case prop value label ngx klx} [list \
    w_p0.5 w [expr {$w0 * 1.005}] "+0.5 %" pass - \
    w_p1.5 w [expr {$w0 * 1.015}] "+1.5 %" fail - \
    w_m1.5 w [expr {$w0 * 0.985}] "-1.5 %" fail - \
    w_p5nm w [expr {$w0 + 0.005}] "+5 nm"  pass fail \
    w_m5nm w [expr {$w0 - 0.005}] "-5 nm"  pass fail \
    l_p5nm l [expr {$l0 + 0.005}] "+5 nm"  fail fail \
] {
    set value [format %.6g $value]
    set drawn [expr {$prop eq "w" ? $w0 : $l0}]
    set what "M$dev [string toupper $prop] ${value}u ($label; ${drawn}u drawn)"
    set dir [t::casedir lvs_cell prop_$case]
    set casecdl [file join $dir $cell.$case.cdl]
    wl::writefile $casecdl [lvsprop::with $txt $dev $prop $value]

    # netgen: the kit's tolerance decides, and the case lies on the intended side of it
    set tol [lvsprop::kit_tolerance $model $prop]
    set delta [lvsprop::netgen_delta $drawn $value]
    set side [expr {$delta <= $tol ? "pass" : "fail"}]
    set ng [lvs_run netgen $cell [wl::view $cell lvs] $casecdl $dir]
    set errs [lvsprop::netgen_errors [file join $dir netgen $cell.netgen.out]]
    set ok [expr {[verdict_ok $ng $ngx] && $side eq $ngx}]
    set d [format "%+.3f %% of drawn, netgen delta %.3f %% vs kit cutoff %g %% (%s)" \
        [expr {($value / $drawn - 1) * 100}] [expr {$delta * 100}] [expr {$tol * 100}] \
        [expr {$side eq "pass" ? "inside" : "past"}]]
    if {$ngx eq "fail"} {
        # the only property error is this one, with netgen's own delta and cutoff
        lassign [lindex $errs 0] edev eprop edelta ecut
        set ok [expr {$ok && [llength $errs] == 1 && $edev eq "M$dev" && $eprop eq $prop
                      && abs($edelta - $delta * 100) < 0.01 && $ecut == $tol * 100}]
        append d "; netgen reports [join [lmap e $errs {format "%s %s delta=%s%% cutoff=%s%%" {*}$e}] {, }]"
    } else {
        set ok [expr {$ok && [llength $errs] == 0}]
    }
    t::check "lvs-netgen $cell: $what" $ok "$d; [verdict_text $ng]"
    if {$klx eq "-"} continue

    # KLayout: the deck's verdict, and its cross-reference flags this device only
    set kl [lvs_run klayout $cell [wl::view $cell gds] $casecdl $dir]
    set flagged [lvsprop::klayout_flagged [file join $dir klayout $cell.lvsdb]]
    set ok [expr {[verdict_ok $kl $klx] && [llength $flagged] == 1 && [lindex $flagged 0 0] eq $dev}]
    t::check "lvs-klayout $cell: $what" $ok \
        "lvsdb flags {name status W-sch W-lay L-sch L-lay}: [join $flagged {, }]; [verdict_text $kl]"
    # the LVS gate: no match, whatever netgen alone said
    set ngv [expr {[lindex $ng 0] == 0 ? "match" : "mismatch"}]
    set klv [expr {[lindex $kl 0] == 0 ? "match" : "mismatch"}]
    t::check "lvs $cell: $what" [expr {![lvs_match $ng $kl] && [verdict_ok $ng $ngx] && [verdict_ok $kl $klx]}] \
        "netgen: $ngv, KLayout: $klv -> LVS gate: [expr {[lvs_match $ng $kl] ? "match" : "no match"}]"
}
