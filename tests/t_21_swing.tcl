# Low-swing test (flow/swing.tcl) of every cell with a swing_node, on its parasitic netlist:
# each characterised corner (typ, slow, fast) passes its cell.tcl bound; a bound 10 mV below the measured swing fails and 10 mV
# above passes; a damaged copy with the footer diode (cell.tcl footer) bridged drain to source
# fails the swing test and, the latch no longer capturing, the function test too.
source [file join [file dirname [info script]] lib.tcl]
source [file join $wl::root flow lib bench.tcl]
set swing [file join $wl::root flow swing.tcl]
set func [file join $wl::root flow func.tcl]
set tclsh [info nameofexecutable]

# Copy of netlist with every device matching the CDL's footer (same model; gate on the net of one
# channel terminal, the other channel terminal on the footer's source net) replaced by a short.
proc bridge_footer {cell netlist out} {
    set def [wl::cell $cell]
    set cdl [bench::read_netlist [file join [wl::celldir $cell] $cell.cdl] $cell]
    # the footer may be several parallel fingers: all have the same model and nets
    set f [dict get $cdl devices [lindex [dict get $def footer] 0]]
    set nl [bench::read_netlist $netlist $cell]
    set net [dict get $nl net]
    set hits {}
    dict for {name d} [dict get $nl devices] {
        if {![string equal -nocase [dict get $d model] [dict get $f model]]} continue
        lassign [lmap t {d g s} {dict get $net [dict get $d $t]}] nd ng ns
        if {($ng eq $nd && [string equal -nocase $ns [dict get $f s]]) ||
            ($ng eq $ns && [string equal -nocase $nd [dict get $f s]])} {
            dict set hits [dict get $d line] "Rbridge_$name [dict get $d d] [dict get $d s] 1m"
        }
    }
    return [bench::rewrite_lines $netlist $hits $out]
}

# a copy of the cell's definition with its swing bound at one corner set to v (a test case: the
# bound just past and just inside the measured swing)
proc bound_copy {c corner v tag} {
    set def [wl::cell $c]
    dict set def swing_bound $corner $v
    set f [file join [t::casedir swing ${c}_${corner}_$tag] cell.tcl]
    wl::writefile $f "# deliberate test case: cells/$c/cell.tcl with its $corner swing bound set to $v V\n# (10 mV from the measured swing), by tests/t_21_swing.tcl\nset cell [list $def]\n"
    return $f
}

foreach c [wl::cells] {
    set def [wl::cell $c]
    if {![dict exists $def swing_node]} continue
    set pex [wl::view $c pex]
    if {![file exists $pex]} { t::check swing_$c 0 "no parasitic netlist $pex (make lib)"; continue }
    foreach corner [dict get [wl::spec] characterised] {
        lassign [t::gate $tclsh $swing --cell $c --corner $corner --netlist $pex \
            --run_dir [t::casedir swing ${c}_$corner]] code out
        t::check swing_${c}_$corner [expr {$code == 0}] "exit $code; [t::last $out]"
        if {$code != 0 || ![regexp {swing ([0-9.]+) V} $out -> v]} continue
        # just past and just inside the measured figure
        set lo [format %.4f [expr {$v - 0.010}]]
        set hi [format %.4f [expr {$v + 0.010}]]
        t::must_fail swing_${c}_${corner}_bound_10mV_under $tclsh $swing --cell $c --corner $corner \
            --netlist $pex --celldef [bound_copy $c $corner $lo under] --run_dir [t::casedir swing ${c}_${corner}_under]
        t::must_pass swing_${c}_${corner}_bound_10mV_over $tclsh $swing --cell $c --corner $corner \
            --netlist $pex --celldef [bound_copy $c $corner $hi over] --run_dir [t::casedir swing ${c}_${corner}_over]
    }
    if {![dict exists $def footer]} continue
    set d [t::casedir swing ${c}_footer_bridged]
    set bad [file join $d $c.pex.spice]
    set n [bridge_footer $c $pex $bad]
    t::check swing_${c}_footer_found [expr {$n > 0}] "$n footer device(s) bridged in [file tail $bad]"
    if {!$n} continue
    foreach corner [dict get [wl::spec] characterised] {
        t::must_fail swing_${c}_${corner}_footer_bridged $tclsh $swing --cell $c --corner $corner \
            --netlist $bad --run_dir [file join $d swing_$corner]
    }
    t::must_fail func_${c}_typ_footer_bridged $tclsh $func --cell $c --corner typ --netlist $bad \
        --run_dir [file join $d func_typ]
}
exit 0
