# Post-layout function test (flow/func.tcl) of every cell on its parasitic netlist: ngspice against
# the Verilog model, 64 seeded cycles at 250 MHz, typ and slow. Just-past cases: the expected
# sequence with one sample flipped must fail (the same file unflipped passes), and 63 cycles must
# fail (64 is the minimum; the typ/slow runs are the 64-cycle just-inside cases).
source [file join [file dirname [info script]] lib.tcl]
set func [file join $wl::root flow func.tcl]
set tclsh [info nameofexecutable]

foreach c [wl::cells] {
    set pex [wl::view $c pex]
    if {![file exists $pex]} { t::check func_$c 0 "no parasitic netlist $pex (make lib)"; continue }
    foreach corner {typ slow} {
        t::must_pass func_${c}_$corner $tclsh $func --cell $c --corner $corner --netlist $pex \
            --cycles 64 --seed 1 --run_dir [t::casedir func ${c}_$corner]
    }
    # the model's own sequence from the typ run, given back unchanged: passes
    set exp [file join [t::casedir func ${c}_typ] expect.txt]
    if {![file exists $exp]} { t::check func_${c}_expect 0 "no $exp from the typ run"; continue }
    t::must_pass func_${c}_expect_same $tclsh $func --cell $c --corner typ --netlist $pex \
        --seed 1 --expect-file $exp --run_dir [t::casedir func ${c}_expect_same]
    # ... with one sample (cycle 37) flipped: must fail with exactly one mismatch
    set d [t::casedir func ${c}_expect_flip]
    set lines {}
    foreach l [split [string trim [wl::readfile $exp]] \n] {
        lassign $l k b
        if {$k == 37} { set b [expr {$b eq "1" ? 0 : 1}] }
        lappend lines "$k $b"
    }
    wl::writefile [file join $d expect_flipped.txt] [join $lines \n]\n
    lassign [t::gate $tclsh $func --cell $c --corner typ --netlist $pex --seed 1 \
        --expect-file [file join $d expect_flipped.txt] --run_dir $d] code out
    t::check func_${c}_one_flipped [expr {$code == 1 && [string match "*, 1 mismatches*cycle 37:*" $out]}] \
        "exit $code (1 and one mismatch at cycle 37 expected); [t::last $out]"
    # 63 cycles, all matching: fails on the count alone
    lassign [t::gate $tclsh $func --cell $c --corner typ --netlist $pex --cycles 63 --seed 1 \
        --run_dir [t::casedir func ${c}_63_cycles]] code out
    t::check func_${c}_63_cycles [expr {$code == 1 && [string match "*63 cycles compared*, 0 mismatches*" $out]}] \
        "exit $code (1 on the count, no mismatch, expected); [t::last $out]"
}
exit 0
