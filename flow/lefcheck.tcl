#!/usr/bin/env tclsh
# LEF checks of one cell:
#  (a) lef_equal   committed LEF = regenerated LEF, text compared after dropping comment lines only;
#  (b) lef_inside  every pin shape of the committed LEF lies inside the layout's drawn metal of the
#                  net labelled with that pin name, on the pin's layer (geometry: flow/lefpins.py);
#  (c) lef_template pins on the template's layers and tracks: signal pins (Metal2) hold a band of
#                  signal_pin_width centred on a track x = 0.24 + 0.48k, the clock pin (Metal3) one
#                  on y = 0.21 + 0.42k, VDD/VSS Metal1 cover the rail over the full width; SIZE,
#                  ORIGIN, SITE, SYMMETRY, pin set and directions as cells/<cell>/cell.tcl.
#   tclsh flow/lefcheck.tcl --lef REGEN.lef --committed views/lef/C.lef --gds C.gds [--run_dir D]
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json::write

set options {
    {lef.arg       ""  "regenerated LEF (build/cells/<cell>/<cell>.lef)"}
    {committed.arg ""  "committed LEF (views/lef/<cell>.lef)"}
    {gds.arg       ""  "the cell's GDS"}
    {run_dir.arg   ""  "run folder (default build/lefcheck/<cell>)"}
}
set usage "lefcheck.tcl --lef F --committed F --gds F ?--run_dir D?"
if {[catch {array set opt [cmdline::getoptions ::argv $options $usage]} msg]} { wl::die $msg }
foreach o {lef committed gds} {
    if {$opt($o) eq "" || ![file exists $opt($o)]} { wl::die "$usage\n--$o: no file '$opt($o)'" }
}

# Comment lines (first non-blank character #) are the only lines the comparison ignores.
proc lefbody {f} {
    set out {}
    foreach l [split [wl::readfile $f] \n] {
        if {![regexp {^\s*#} $l]} { lappend out $l }
    }
    return $out
}

# read the tokens of one LEF statement up to ';' (index i advanced past it)
proc stmt {toksv iv} {
    upvar $toksv toks $iv i
    set s {}
    while {$i < [llength $toks] && [lindex $toks $i] ne ";"} { lappend s [lindex $toks $i]; incr i }
    incr i
    return $s
}

# The MACRO of a one-cell LEF as a dict: name origin foreign size class site symmetry pins;
# pins: name -> {direction D use U shapes {{layer L pts {x y ...}} ...}} (PORT geometry only).
proc lefmacro {f} {
    set toks {}
    foreach l [split [wl::readfile $f] \n] {
        regsub {#.*$} $l {} l
        lappend toks {*}[regsub -all {;} $l { ; }]
    }
    set i 0; set n [llength $toks]
    set m {}
    while {$i < $n} {
        if {[lindex $toks $i] ne "MACRO"} { incr i; continue }
        if {[dict size $m]} { wl::die "$f holds more than one MACRO" }
        dict set m name [lindex $toks [incr i]]; incr i
        dict set m pins {}
        set pin ""; set layer ""; set inport 0
        while {$i < $n} {
            set t [lindex $toks $i]
            switch -- $t {
                END {
                    # PORT and OBS end with a bare END; PIN and MACRO with END <name>
                    if {$inport} { set inport 0; incr i; continue }
                    set what [lindex $toks [incr i]]; incr i
                    if {$what eq [dict get $m name]} break
                    if {$what eq $pin} { set pin "" }
                }
                PIN {
                    set pin [lindex $toks [incr i]]; incr i
                    dict set m pins $pin {direction "" use "" shapes {}}
                }
                PORT { set inport 1; incr i }
                OBS { set inport 2; incr i }
                LAYER { set layer [lindex [stmt toks i] 1] }
                RECT - POLYGON {
                    set s [stmt toks i]
                    if {[lindex $s 1] eq "MASK"} { set s [lreplace $s 1 2] }
                    if {$inport == 1 && $pin ne ""} {
                        set shapes [dict get $m pins $pin shapes]
                        lappend shapes [list layer $layer pts [lrange $s 1 end]]
                        dict set m pins $pin shapes $shapes
                    }
                }
                DIRECTION - USE {
                    set s [stmt toks i]
                    if {$pin ne ""} { dict set m pins $pin [string tolower $t] [string tolower [lindex $s 1]] }
                }
                ORIGIN - FOREIGN - SIZE - CLASS - SITE - SYMMETRY {
                    set s [stmt toks i]
                    if {$pin eq ""} { dict set m [string tolower $t] [lrange $s 1 end] }
                }
                default { stmt toks i }
            }
        }
    }
    if {![dict size $m]} { wl::die "$f holds no MACRO" }
    return $m
}

proc feq {a b} { expr {abs($a - $b) < 1e-6} }
# a shape's bounding box {x0 y0 x1 y1}
proc bbox {pts} {
    set xs {}; set ys {}
    foreach {x y} $pts { lappend xs $x; lappend ys $y }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# is the band lo..hi on the axis (0 = x, 1 = y) inside one rectangle of the shapes on layer?
proc holds_band {shapes layer axis lo hi} {
    foreach s $shapes {
        if {[dict get $s layer] ne $layer || [llength [dict get $s pts]] != 4} continue
        set b [bbox [dict get $s pts]]
        if {[lindex $b $axis] <= $lo + 1e-6 && [lindex $b [expr {$axis + 2}]] >= $hi - 1e-6} { return 1 }
    }
    return 0
}

set ok 1
# (a) committed = regenerated
set A [lefbody $opt(lef)]; set B [lefbody $opt(committed)]
set diff ""
for {set i 0} {$i < max([llength $A], [llength $B])} {incr i} {
    if {[lindex $A $i] ne [lindex $B $i]} {
        set diff "first difference at non-comment line [expr {$i + 1}]:\
            regenerated '[string trim [lindex $A $i]]' committed '[string trim [lindex $B $i]]'"
        break
    }
}
set ok [expr {[wl::verdict lef_equal [expr {$diff eq ""}] \
    [expr {$diff eq "" ? "[llength $B] non-comment lines equal" : $diff}]] && $ok}]

set m [lefmacro $opt(committed)]
set cellname [dict get $m name]
set dir [expr {$opt(run_dir) ne "" ? [file normalize $opt(run_dir)] : [wl::rundir lefcheck $cellname]}]
file mkdir $dir

# (b) pin shapes inside the labelled metal
set pj {}
dict for {p pd} [dict get $m pins] {
    set arr [lmap s [dict get $pd shapes] {
        json::write object layer [json::write string [dict get $s layer]] pts [json::write array {*}[dict get $s pts]]
    }]
    lappend pj $p [json::write array {*}$arr]
}
wl::writefile [file join $dir pins.json] [json::write object {*}$pj]
set log [file join $dir lefpins.log]
if {[wl::run $log $::env(PYTHON_EXE) [file join $wl::root flow lefpins.py] -rd gds=[file normalize $opt(gds)] \
        -rd cell=$cellname -rd pins=[file join $dir pins.json]]} {
    wl::die "lefpins.py failed: [wl::readfile $log]"
}
set bad {}; set nin 0
foreach l [split [wl::readfile $log] \n] {
    switch -- [lindex $l 0] {
        inside  { incr nin }
        outside { lappend bad "[lindex $l 1] [lindex $l 2] sticks out [lindex $l 3] um2 at [lindex $l 4]" }
        nonet   { lappend bad "[lindex $l 1]: no net labelled so in the GDS" }
    }
}
if {$nin == 0 && ![llength $bad]} { wl::die "lefpins.py checked nothing: [wl::readfile $log]" }
set ok [expr {[wl::verdict lef_inside [expr {![llength $bad]}] \
    [expr {[llength $bad] ? [join $bad {; }] : "$nin pin shapes inside their labelled metal"}]] && $ok}]

# (c) template: layers, tracks, rails, macro header
set tpl [wl::template]
set cell [wl::cell $cellname]
set H [dict get $tpl height]; set site [dict get $tpl site_width]
set bad {}
lassign [dict get $m size] W by H2
if {![feq $H2 $H] || abs($W / $site - round($W / $site)) > 1e-6} {
    lappend bad "SIZE $W BY $H2 is not a whole number of $site sites by $H"
}
set hdr {}
foreach k {origin foreign class site symmetry} {
    dict set hdr $k [expr {[dict exists $m $k] ? [dict get $m $k] : ""}]
}
lassign [dict get $hdr origin] ox oy
if {[llength [dict get $hdr origin]] && !([feq $ox 0] && [feq $oy 0])} {
    lappend bad "ORIGIN [dict get $hdr origin]: the template puts the origin at the boundary's lower left"
}
lassign [dict get $hdr foreign] fname fx fy
if {$fname ne $cellname || ($fx ne "" && !([feq $fx 0] && [feq $fy 0]))} {
    lappend bad "FOREIGN '[dict get $hdr foreign]', expected $cellname 0 0"
}
if {[dict get $hdr class] ne "CORE"} { lappend bad "CLASS '[dict get $hdr class]', expected CORE" }
if {[dict get $hdr site] ne [dict get $tpl site]} { lappend bad "SITE '[dict get $hdr site]', expected [dict get $tpl site]" }
if {[lsort [dict get $hdr symmetry]] ne {X Y}} { lappend bad "SYMMETRY '[dict get $hdr symmetry]', expected X Y" }
set cpins [dict get $cell pins]
if {[lsort [dict keys $cpins]] ne [lsort [dict keys [dict get $m pins]]]} {
    lappend bad "pins [lsort [dict keys [dict get $m pins]]], cell.tcl has [lsort [dict keys $cpins]]"
}
dict for {p cp} $cpins {
    if {![dict exists $m pins $p]} continue
    set lp [dict get $m pins $p]
    set shapes [dict get $lp shapes]
    if {[dict get $lp direction] ne [dict get $cp direction]} {
        lappend bad "$p DIRECTION [dict get $lp direction], cell.tcl [dict get $cp direction]"
    }
    # every port shape on the pin's one layer (Magic: `lef write -toplayer` keeps only the top one)
    set layers [lsort -unique [lmap s $shapes {dict get $s layer}]]
    if {$layers ne [list [dict get $cp layer]]} {
        lappend bad "$p on layers '$layers', cell.tcl says [dict get $cp layer] only"
    }
    set use [dict get $cp use]
    if {$use in {power ground}} {
        set y [dict get $tpl [expr {$use eq "power" ? "vdd_rail_y" : "vss_rail_y"}]]
        set half [expr {[dict get $tpl rail_width] / 2.0}]
        # the inner half of the rail, full width, must be pin: y .. y+-half clipped to the cell
        set y0 [expr {max(0.0, $y - $half)}]; set y1 [expr {min($H, $y + $half)}]
        set hit 0
        foreach s $shapes {
            lassign [bbox [dict get $s pts]] a b c d
            if {$a <= 1e-6 && $c >= $W - 1e-6 && $b <= $y0 + 1e-6 && $d >= $y1 - 1e-6} { set hit 1 }
        }
        if {!$hit} {
            lappend bad [format "%s does not cover the %s rail 0..%.3f x %.3f..%.3f" $p [dict get $tpl rail_layer] $W $y0 $y1]
        }
        continue
    }
    if {[dict exists $cp clock] && [dict get $cp clock]} {
        set L [dict get $tpl clock_pin_layer]; set off [dict get $tpl clock_track_offset]
        set pitch [dict get $tpl clock_track_pitch]; set w [dict get $tpl clock_pin_width]; set axis 1
    } else {
        set L [dict get $tpl signal_pin_layer]; set off [dict get $tpl signal_track_offset]
        set pitch [dict get $tpl signal_track_pitch]; set w [dict get $tpl signal_pin_width]; set axis 0
    }
    if {$L ne [dict get $cp layer]} { lappend bad "$p: cell.tcl layer [dict get $cp layer], template $L"; continue }
    set limit [expr {$axis ? $H : $W}]
    set tracks {}
    for {set k 0} {$off + $k * $pitch < $limit} {incr k} {
        set c [expr {$off + $k * $pitch}]
        if {[holds_band $shapes $L $axis [expr {$c - $w / 2.0}] [expr {$c + $w / 2.0}]]} { lappend tracks [format %.2f $c] }
    }
    if {![llength $tracks]} {
        lappend bad "$p: no $L shape holds a $w um band on a track [expr {$axis ? "y" : "x"}] = $off + ${pitch}k"
    }
}
set ok [expr {[wl::verdict lef_template [expr {![llength $bad]}] \
    [expr {[llength $bad] ? [join $bad {; }] : "$cellname $W x $H, pins on template layers and tracks"}]] && $ok}]
wl::verdict lefcheck $ok "$cellname: [expr {$ok ? "all three LEF checks pass" : "LEF check failed"}]"
exit [expr {$ok ? 0 : 1}]
