# Abutment DRC (flow/abut.tcl): each cell's array with kit neighbours is clean; the same array with
# one cell moved 0.01 um (right, left, up) fails; a kit-style neighbour across the VDD rail whose
# tie contact is 0.26 um from the rail centre (0.18 um = Cnt.b from the cell's rail contact) passes
# and at 0.25 um (0.17 um, 0.01 under Cnt.b) fails. Two DRC runs at a time (one core each).
source [file join [file dirname [info script]] lib.tcl]
set gate [list [info nameofexecutable] [file join $wl::root flow abut.tcl]]

# run {name expect args} cases, two at a time; expect: pass, or {fail RE}: exit 1 and RE in the verdict
proc run_par {cases} {
    set queue $cases
    set running {}
    while {[llength $queue] || [dict size $running]} {
        while {[dict size $running] < 2 && [llength $queue]} {
            set queue [lassign $queue name expect argv]
            set ch [open "|$argv 2>@1" r]
            dict set running $ch [list $name $expect]
        }
        # wait for the oldest run (results come in order of start)
        set ch [lindex [dict keys $running] 0]
        lassign [dict get $running $ch] name expect
        set out [read $ch]
        set code 0
        if {[catch {close $ch} err opts]} {
            set ec [dict get $opts -errorcode]
            set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 255}]
        }
        dict unset running $ch
        if {$expect eq "pass"} {
            t::check $name [expr {$code == 0}] "exit $code; [t::last $out]"
        } else {
            # caught, and by the rule the case is about (not by some other fault of the array)
            set re [lindex $expect 1]
            t::check $name [expr {$code == 1 && [regexp $re [t::last $out]]}] \
                "exit $code, '$re' expected in the DRC items; [t::last $out]"
        }
    }
}

set cases {}
foreach c [wl::cells] {
    set d [t::casedir abut $c]
    lappend cases abut_$c pass [concat $gate [list --run_dir [file join $d real] $c]]
    foreach {tag sx sy} {right 0.01 0 left -0.01 0 up 0 0.01} {
        # a cell's rail contacts 0.01 um off those of its neighbours merge into 0.16 x 0.17 bars
        lappend cases abut_${c}_shift_$tag {fail {CntB\.a1 \(}} \
            [concat $gate [list --run_dir [file join $d shift_$tag] --shift_x $sx --shift_y $sy $c]]
    }
    lappend cases abut_${c}_tie_0p26 pass [concat $gate [list --run_dir [file join $d tie_0p26] --probe 0.26 $c]]
    lappend cases abut_${c}_tie_0p25 {fail {Cnt\.b \(}} [concat $gate [list --run_dir [file join $d tie_0p25] --probe 0.25 $c]]
}
run_par $cases
exit 0
