# Post-layout function test (flow/func.tcl) of every cell on its parasitic netlist: ngspice against
# the COMMITTED Verilog model (views/verilog/wordlatch.v, the file users simulate with), 64 seeded
# cycles at 250 MHz, typ and slow. Damaged copies of what is under test, each must fail (exit 1,
# mismatches):
#  - the committed model with its always blocks on negedge instead of posedge;
#  - the parasitic netlist with the storage pair's keeper (cell.tcl key `keeper`) 3x wider: the stack
#    can no longer overwrite it, the cell does not capture. Measured on wl_etl2_1 at typ (keeper
#    0.22 um): 2.5x still captures every cycle, 2.75x fails 30 of 64; so 2x is the just-inside
#    partner that must pass (a keeper twice as strong still writes).
# Just-past cases of the comparison itself: the expected sequence with one sample flipped must fail
# with exactly that mismatch (the same file unflipped passes), and 63 cycles must fail (64 is the
# minimum; the typ/slow runs are the 64-cycle just-inside cases).
source [file join [file dirname [info script]] lib.tcl]
source [file join $wl::root flow lib bench.tcl]
source [file join $wl::root tests cases keeper_widen.tcl]
set func [file join $wl::root flow func.tcl]
set tclsh [info nameofexecutable]
set model [file join $wl::root views verilog wordlatch.v]
set keeper_bad 3
set keeper_ok 2

# the committed model with `always @(posedge` turned to negedge (specify blocks left as they are)
set negd [t::casedir func model_negedge]
set neg [file join $negd wordlatch_negedge.v]
set nneg [regsub -all {always @\(posedge } [wl::readfile $model] {always @(negedge } negtext]
wl::writefile $neg $negtext

foreach c [wl::cells] {
    set pex [wl::view $c pex]
    if {![file exists $pex]} { t::check func_$c 0 "no parasitic netlist $pex (make lib)"; continue }
    foreach corner {typ slow} {
        t::must_pass func_${c}_$corner $tclsh $func --cell $c --corner $corner --netlist $pex \
            --model $model --cycles 64 --seed 1 --run_dir [t::casedir func ${c}_$corner]
    }
    # the committed model on negedge: Q takes D at the falling edge, when the bench holds its
    # complement, so (almost) every sample differs
    if {$nneg >= [llength [wl::cells]]} {
        lassign [t::gate $tclsh $func --cell $c --corner typ --netlist $pex --model $neg --seed 1 \
            --run_dir [t::casedir func ${c}_model_negedge]] code out
        t::check func_${c}_model_negedge [expr {$code == 1 && [regexp {, ([1-9]\d*) mismatches} $out]}] \
            "exit $code (1 with mismatches expected); [t::last $out]"
    } else {
        t::check func_${c}_model_negedge 0 "$nneg `always @(posedge` in $model, one per cell expected"
    }
    # the keeper widened in a copy of the parasitic netlist: 3x does not capture, 2x does
    if {[dict exists [wl::cell $c] keeper]} {
        foreach f [list $keeper_bad $keeper_ok] {
            set d [t::casedir func ${c}_keeper_x$f]
            set bad [file join $d $c.pex.spice]
            set n [keeper::widen $c $pex $f $bad]
            lassign [t::gate $tclsh $func --cell $c --corner typ --netlist $bad --model $model --seed 1 \
                --run_dir $d] code out
            if {$f == $keeper_bad} {
                t::check func_${c}_keeper_x$f [expr {$code == 1 && [regexp {, ([1-9]\d*) mismatches} $out]}] \
                    "$n keeper devices ${f}x wider; exit $code (1 with mismatches expected); [t::last $out]"
            } else {
                t::check func_${c}_keeper_x$f [expr {$code == 0}] "$n keeper devices ${f}x wider; exit $code; [t::last $out]"
            }
        }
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
    lassign [t::gate $tclsh $func --cell $c --corner typ --netlist $pex --model $model --cycles 63 \
        --seed 1 --run_dir [t::casedir func ${c}_63_cycles]] code out
    t::check func_${c}_63_cycles [expr {$code == 1 && [string match "*63 cycles compared*, 0 mismatches*" $out]}] \
        "exit $code (1 on the count, no mismatch, expected); [t::last $out]"
}
exit 0
