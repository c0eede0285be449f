# Not a kit cell (flow/notkit.tcl): each cell's GDS passes; kit cells fed as if they were ours fail:
# sg13g2_inv_1 as it is, and renamed to our cell's name in each of the 8 orientations;
# sg13g2_dfrbpq_1 renamed and mirrored; and a traced look-alike: the renamed inv_1 with one Metal1
# shape moved by one 5 nm grid step is not "equal" but nearly so (XOR under 10 % of its area) and
# fails too.
source [file join [file dirname [info script]] lib.tcl]
set gate [list [info nameofexecutable] [file join $wl::root flow notkit.tcl]]
set kitgds [file join [wl::kit] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set copy [list $::env(PYTHON_EXE) [file join $wl::root tests cases kitcopy.py] -rd src=$kitgds]

foreach c [wl::cells] {
    set d [t::casedir notkit $c]
    t::must_pass notkit_$c {*}$gate --run_dir [file join $d real] $c
    set cases [list sg13g2_inv_1 sg13g2_inv_1 R0]
    foreach o {R0 R90 R180 R270 MX MY MXR90 MYR90} { lappend cases sg13g2_inv_1 $c $o }
    lappend cases sg13g2_dfrbpq_1 $c MY sg13g2_dfrbpq_1 $c R180
    foreach {kc name o} $cases {
        set f [file join $d ${kc}_as_${name}_$o.gds]
        exec {*}$copy -rd cell=$kc -rd name=$name -rd orient=$o -rd out=$f
        t::must_fail notkit_${c}_${kc}_as_${name}_$o {*}$gate --gds $f --run_dir [file join $d copy] $name
    }
    # one grid step off: the first Metal1 shape of the copy moved 5 nm in x
    set f [file join $d sg13g2_inv_1_m1_5nm.gds]
    exec {*}$copy -rd cell=sg13g2_inv_1 -rd name=$c -rd orient=R0 -rd out=$f -rd nudge=8/0:0.005
    t::must_fail notkit_${c}_inv_1_one_shape_5nm_off {*}$gate --gds $f --run_dir [file join $d nudge] $c
}
exit 0
