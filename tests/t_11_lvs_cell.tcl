# LVS gates on wl_etl2_1, both tools (flow/lvs_netgen.tcl on Magic's LVS netlist, flow/lvs_klayout.tcl
# on the GDS), against the hand-written CDL:
#   the real cell matches in both;
#   damaged copies (tests/cases/cell_*.tcl, made in build/tests/lvs_cell/<case>/) are caught by both:
#     no_contact  the only contact of a node removed (the footer gate bar's poly contact, MNF1-9),
#     swap_d_clk  D and CLK labels swapped,
#     cut_ckd     an inner node (CKD) cut in two;
#   just past on the property side: a copy of the CDL with one W 0.01 um off (MND 0.90 -> 0.91 um,
#   written here) fails both, the true CDL passes (above).
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] cases cell_cases.tcl]
set cell wl_etl2_1
set netgen [list [info nameofexecutable] [file join $wl::root flow lvs_netgen.tcl]]
set klay   [list [info nameofexecutable] [file join $wl::root flow lvs_klayout.tcl]]
set cdl [file join [wl::celldir $cell] $cell.cdl]

proc both {what expect cell spice gds cdl dir} {
    global netgen klay
    t::must_$expect "lvs-netgen $cell: $what" {*}$netgen --cell $cell --layout $spice --cdl $cdl \
        --run_dir [file join $dir netgen]
    t::must_$expect "lvs-klayout $cell: $what" {*}$klay --cell $cell --gds $gds --cdl $cdl \
        --run_dir [file join $dir klayout]
}

both "real cell" pass $cell [wl::view $cell lvs] [wl::view $cell gds] $cdl [t::casedir lvs_cell real]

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
