# Independent re-simulation (flow/resim.tcl) of every register of the library against its
# characterised Liberty, across each table (corner points of every index range and one interior
# point): the real Liberty passes at every characterised corner. Damaged copies of the typ
# Liberty of the first register fail at the entry type they damage, each beside a just-inside
# partner that passes:
#  - whole tables: CLK->Q x2 and x0.5, cell_rise/cell_fall swapped, setup/hold swapped, hold
#    halved, min pulse width halved, Q internal power x2, CLK capacitance min-for-max, cell
#    leakage min-for-max; D capacitance 6 % low (4 % passes);
#  - parts of tables (only the full re-simulation sees them): every hold entry halved except the
#    first of each table; CLK->Q at the two heaviest loads x0.6; the heaviest column at 1.055 and
#    0.945 x the measurement (1.045 / 0.955 pass);
#  - the band of a constraint and a pulse width at a point that is not the first, just past on
#    each side: the entry set so that the band's edge lies 1.5 ps beyond the measured bracket
#    (fails) or 1.5 ps inside it (passes).
# Time: the real runs of every register and corner side by side (on this file's slot of the runner's
# pool and whatever slots are free: flow/lib/slot.sh), then the damaged copies, which reuse the typ
# ngspice results (cache: identical decks are not re-run) and pay only for the trials whose times
# they move.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] libdamage.tcl]
package require json

set flow [file join $wl::root flow]
set regs [lmap c [wl::cells] {expr {[dict exists [wl::cell $c] ff] ? $c : [continue]}}]
if {![llength $regs]} { t::check resim_registers 0 "no register in cells/"; exit 0 }

# resim runs in batches through wl::parallel (under the runner, on the slots of its pool that are
# free, as other test files run beside this one); results by key: {exit-code output}
set batch {}
proc resim {cell lib corner case} {
    global flow batch
    set d [t::casedir resim $cell $case]
    file delete [file join $d measured.json]
    lappend batch [list $cell.$case [list [info nameofexecutable] $flow/resim.tcl --cell $cell --corner $corner --lib $lib \
        --netlist [wl::view $cell pex] --run_dir $d --cache [t::casedir resim $cell cache]]]
    return [file join $d measured.json]
}
proc run_batch {} {
    global batch jobres
    set logs [t::casedir resim logs]
    dict for {key code} [wl::parallel $batch $logs] {
        set jobres($key) [list $code [wl::readfile [file join $logs $key.log]]]
    }
    set batch {}
}
proc result {key} { return $::jobres($key) }

# WL_RESIM_LIBDIR: another folder of <libname>.lib files (development before `make lib`)
set libdir [expr {[info exists ::env(WL_RESIM_LIBDIR)] ? $::env(WL_RESIM_LIBDIR) : [file join $wl::build lib]}]
set corners [dict get [wl::spec] characterised]
set real {}
foreach cell $regs {
    foreach corner $corners {
        set lib [file join $libdir [dict get [wl::corner $corner] lib].lib]
        if {![file exists $lib]} { t::check resim_real_${cell}_$corner 0 "no Liberty $lib (make lib)"; continue }
        dict set real $cell $corner [list $lib [resim $cell $lib $corner real_$corner]]
    }
}
run_batch
proc real_result {cell corner} {
    global real
    if {![dict exists $real $cell $corner]} return
    lassign [result $cell.real_$corner] code out
    foreach l [split $out \n] { if {[string match "FAIL *" $l] || [string match "INFO calibration*" $l]} { puts "INFO $cell $corner: $l" } }
    set sum [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL) resim: }]
    t::check resim_real_${cell}_$corner [expr {$code == 0}] "exit $code; [expr {$sum ne "" ? $sum : [t::last $out]}]"
}

# ---- damaged copies of the first register's typ Liberty ----
set cell [lindex $regs 0]
real_result $cell typ
if {![dict exists $real $cell typ] || ![file exists [lindex [dict get $real $cell typ] 1]]} {
    t::check resim_damage 0 "no typ measurement of $cell to damage against"
} else {
    lassign [dict get $real $cell typ] lib mj
    set M [dict get [json::json2dict [wl::readfile $mj]] measured]
    set text [wl::readfile $lib]
    # the register's pins by role (cell.tcl: ff clocked_on, next_state; Q: the output whose
    # function is the state)
    set cdef [wl::cell $cell]
    set ff [dict get $cdef ff]
    set CK [dict get $ff clocked_on]; set DP [dict get $ff next_state]
    dict for {p d} [dict get $cdef pins] { if {[dict exists $d function] && [dict get $d function] eq [dict get $ff state]} { set QP $p } }
}
if {[info exists text]} { source [file join [file dirname [info script]] resim_damage.tcl] }

# the other corners and registers
foreach c $regs { foreach corner $corners { if {$c ne $cell || $corner ne "typ"} { real_result $c $corner } } }
exit 0
