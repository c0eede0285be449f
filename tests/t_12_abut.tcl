# Abutment DRC (flow/abut.tcl) on ONE array holding every cell of the library: two deck runs in all,
# whatever the number of cells (side by side, one core each):
#   clean copy: the array with, over each cell, a kit-style tie contact 0.26 um from the shared VDD
#     rail centre (0.18 um = Cnt.b from the cell's rail contact): the gate passes, 0 items;
#   damaged copy: per cell, one instance moved 0.01 um right, one left, one up (CntB.a1) and a tie
#     contact at 0.25 um (Cnt.b, 0.01 under), each at its own instance far from the others: the gate
#     fails, each planted fault has an item of its rule inside its box, no item lies outside every
#     box, none inside the control (an instance left as it is).
# The copies come from tests/cases/abut_plant.py (a deliberate fault generator), the report's items
# and places from tests/cases/abut_items.py. Without a deck run: a missing and a truncated array
# must stop the gate with a message naming them, and the matching must name a fault that the plant
# list claims and the copy does not hold.
source [file join [file dirname [info script]] lib.tcl]
set py $::env(PYTHON_EXE)
set cases [file join $wl::root tests cases]
set gate [list [info nameofexecutable] [file join $wl::root flow abut.tcl]]
set d [t::casedir abut]
set cells [wl::cells]

lassign [t::gate {*}$gate --build_only --run_dir [file join $d array] {*}$cells] code out
if {$code} { t::check abut_array 0 "--build_only: exit $code; [t::last $out]"; exit 0 }
set array [file join $d array abut_array.gds]

# garbled input: exit 2 and the message naming the problem (a deck run on it would prove nothing)
proc must_stop {name re args} {
    lassign [t::gate {*}$::gate {*}$args] code out
    t::check $name [expr {$code == 2 && [regexp -- $re $out]}] \
        "exit $code (2 expected), '$re' expected; [t::last $out]"
}
must_stop abut_input_missing {no array GDS \S*/nothing\.gds} \
    --array [file join $d nothing.gds] --run_dir [file join $d missing]
set cut [file join $d truncated.gds]
set src [open $array rb]
set dst [open $cut wb]
chan copy $src $dst -size [expr {[file size $array] / 2}]
close $src
close $dst
must_stop abut_input_truncated {cannot read array GDS \S*/truncated\.gds: Unexpected end-of-file} \
    --array $cut --run_dir [file join $d truncated]

# a copy with planted faults: its GDS and plants {name expect {x0 y0 x1 y1}}
proc plant {name faults} {
    global py cases array d cells
    set dir [file join $d $name]
    file delete -force $dir
    file mkdir $dir
    set copy [file join $dir abut_array.gds]
    lassign [t::gate $py [file join $cases abut_plant.py] -rd in=$array -rd out=$copy \
        -rd cells=[join $cells ,] -rd site=[dict get [wl::template] site_width] -rd faults=$faults] code out
    if {$code} { t::check abut_plant_$name 0 "exit $code; [t::last $out]"; exit 0 }
    set plants {}
    set re {^plant (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$}
    foreach {- n e x0 y0 x1 y1} [regexp -all -inline -line $re $out] {
        lappend plants [list $n $e [list $x0 $y0 $x1 $y1]]
    }
    # every cell's every fault has its box, or it would go unchecked
    set want [split $faults ,]
    if {[lsearch -glob $want shift*] >= 0} { lappend want control }
    foreach c $cells {
        foreach f $want {
            if {[lsearch -index 0 $plants abut_${c}_$f] < 0} {
                t::check abut_${c}_$f 0 "$name copy: abut_plant.py printed no box for it"
            }
        }
    }
    return [list $copy $plants]
}
lassign [plant clean tie_0p26] gds(clean) plants(clean)
lassign [plant damaged shift_right,shift_left,shift_up,tie_0p25] gds(damaged) plants(damaged)

set logs [file join $d logs]
file mkdir $logs
set jobs [lmap n {clean damaged} {
    list $n [concat $gate [list --array $gds($n) --run_dir [file join $d $n] {*}$cells]]
}]
dict for {n code} [wl::parallel $jobs $logs 2] {
    set out [wl::readfile [file join $logs $n.log]]
    set run($n) [list $code [t::last $out]]
    # items {rule x0 y0 x1 y1}, from this run's report only (the copy's folder was made afresh)
    set items($n) {}
    set dbs [glob -nocomplain -directory [file join $d $n drc] *.lyrdb]
    if {$code in {0 1} && [llength $dbs]} {
        lassign [t::gate $py [file join $cases abut_items.py] {*}$dbs] c txt
        if {$c} { set run($n) [list 255 "abut_items.py: exit $c; [t::last $txt]"] }
        foreach {- r x0 y0 x1 y1} [regexp -all -inline -line {^item (\S+) (\S+) (\S+) (\S+) (\S+)$} $txt] {
            lappend items($n) [list $r $x0 $y0 $x1 $y1]
        }
    } elseif {$code in {0 1}} {
        set run($n) [list 255 "no report in [file join $d $n drc]"]
    }
}

proc inside {item box} {
    lassign $item - x0 y0 x1 y1
    lassign $box a b c e
    set eps 0.0005
    expr {[string is double -strict $x0] && $x0 >= $a - $eps && $y0 >= $b - $eps
          && $x1 <= $c + $eps && $y1 <= $e + $eps}
}
proc rulecount {items} {
    set n {}
    foreach it $items { dict incr n [lindex $it 0] }
    return [join [lmap {r c} $n {string cat "$r $c"}] {, }]
}
# results {name ok detail} of each plant, then of the items outside every box (name `unplanned`)
proc match {plants items} {
    set out {}
    set placed {}
    foreach p $plants {
        lassign $p name expect box
        set in [lmap it $items {expr {[inside $it $box] ? $it : [continue]}}]
        set placed [concat $placed $in]
        set where "its box ([join $box ,])"
        if {$expect eq "clean"} {
            lappend out [list $name [expr {![llength $in]}] \
                [expr {[llength $in] ? "items in $where: [rulecount $in]" : "no item in $where"}]]
            continue
        }
        set hit [lsearch -inline -index 0 $in $expect]
        if {$hit ne ""} {
            set at [join [lrange $hit 1 2] ,]
            set n [llength $in]
            lappend out [list $name 1 "caught: $expect at $at ($n items in $where: [rulecount $in])"]
        } else {
            set there [expr {[llength $in] ? [rulecount $in] : "nothing"}]
            lappend out [list $name 0 "NOT caught: no $expect item in $where; there: $there"]
        }
    }
    set stray [lmap it $items {expr {$it in $placed ? [continue] : $it}}]
    set first [lmap it [lrange $stray 0 2] {string cat "[lindex $it 0] at [join [lrange $it 1 2] ,]"}]
    set n [llength $stray]
    set what [expr {$n ? "$n items outside every planted box: [join $first {; }]"
                    : "none of [llength $items] items"}]
    lappend out [list unplanned [expr {!$n}] $what]
    return $out
}

# the clean copy: the gate passes (0 items), for every cell; the 0.26 um probes' boxes hold no item
lassign $run(clean) code last
foreach c $cells { t::check abut_$c [expr {$code == 0}] "clean array with every cell: exit $code; $last" }
foreach r [lrange [match $plants(clean) $items(clean)] 0 end-1] {
    lassign $r name ok detail
    t::check $name [expr {$code == 0 && $ok}] "clean copy: $detail"
}
# the damaged copy: the gate fails; every plant found at its place and nothing else found
lassign $run(damaged) code last
t::check abut_damaged_gate [expr {$code == 1}] "exit $code (1 expected: caught); $last"
foreach r [match $plants(damaged) $items(damaged)] {
    lassign $r name ok detail
    if {$name eq "unplanned"} { set name abut_damaged_unplanned }
    t::check $name [expr {$code == 1 && $ok}] "damaged copy: $detail"
}
# the matching on a plant list whose first shift claims the control instance, left as it is (the
# copy without that shift): that fault must be NOT caught by name, the real shift's items unplanned
set c0 [lindex $cells 0]
set ctl [lsearch -inline -index 0 $plants(damaged) abut_${c0}_control]
set claimed [lmap p $plants(damaged) {
    expr {[lindex $p 0] eq "abut_${c0}_shift_right" ? [lreplace $p 2 2 [lindex $ctl 2]] : $p}
}]
set res [match $claimed $items(damaged)]
set r [lsearch -inline -index 0 $res abut_${c0}_shift_right]
t::check abut_match_missing_fault [expr {$code == 1 && $r ne "" && ![lindex $r 1]}] \
    "shift_right claimed at the control: [lindex {FAIL PASS} [lindex $r 1]] [lindex $r 0]: [lindex $r 2]"
set r [lindex $res end]
t::check abut_match_unplanned_item [expr {$code == 1 && ![lindex $r 1]}] \
    "the same list: [lindex {FAIL PASS} [lindex $r 1]] unplanned: [lindex $r 2]"
exit 0
