#!/usr/bin/env tclsh
# Liberty vs committed copy:
#  lib_structure  same groups (keyed by type, name and, for unnamed groups such as timing(),
#                 by related_pin/timing_type/timing_sense/when) and same attributes on both sides;
#                 non-numeric values equal; only `date` and `comment` are not compared;
#  lib_figures    every number of the committed file within max(1 % of the regenerated value,
#                 floor) of the regenerated one. Floors: time 0.5 ps, capacitance 1 aF, energy 1 aJ,
#                 leakage 0.01 pW, area 0.0001 um2, anything else 1e-9 (in the library's units);
#  lib_sta        OpenSTA reads the committed Liberty with no warning and no error.
#   tclsh flow/libcheck.tcl --lib build/lib/X.lib --committed views/lib/X.lib [--run_dir D]
# (flow/libsane.tcl, another checker, looks at one generated file against the spec.)
source [file join [file dirname [info script]] lib wl.tcl]
source [file join [file dirname [info script]] lib libertyread.tcl]
package require cmdline

set options {
    {lib.arg       ""  "regenerated Liberty"}
    {committed.arg ""  "committed Liberty"}
    {run_dir.arg   ""  "run folder (default build/libcheck/<library>)"}
}
set usage "libcheck.tcl --lib F --committed F ?--run_dir D?"
if {[catch {array set opt [cmdline::getoptions ::argv $options $usage]} msg]} { wl::die $msg }
foreach o {lib committed} {
    if {$opt($o) eq "" || ![file exists $opt($o)]} { wl::die "$usage\n--$o: no file '$opt($o)'" }
}
foreach o {lib committed} {
    # lib::parse, not lib::read: inside namespace lib, lib::read's `read` calls itself
    if {[catch {lindex [lib::parse [wl::readfile $opt($o)]] 0} tree($o)] || $tree($o) eq ""} {
        wl::die "$opt($o): no Liberty library read: $tree($o)"
    }
}

set SKIP {date comment}
set IDENT {related_pin related_pg_pin timing_type timing_sense when sdf_cond}
set TIMETAB {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint
             retaining_rise retaining_fall ocv_sigma_cell_rise ocv_sigma_cell_fall}

# --- units: floors in the library's own units
proc attr {g name {default ""}} { lib::attr $g $name $default }
proc complex {g name default} {
    foreach c [dict get $g complex] { if {[lindex $c 0] eq $name} { return [lindex $c 1] } }
    return $default
}
proc unit_si {s} {
    # "1ns" / "1pW" / {1 pf} -> value in SI
    set s [string tolower [join $s ""]]
    if {![regexp {^([0-9.eE+-]+)\s*([a-z]*)$} $s -> n u]} { wl::die "unknown Liberty unit '$s'" }
    set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 "" 1}
    set p [string range $u 0 end-1]
    if {$u in {s v w f a}} { set p "" }
    if {[string match *ohm $u]} { set p [string range $u 0 end-3] }
    if {![dict exists $mult $p]} { wl::die "unknown Liberty unit prefix in '$s'" }
    return [expr {$n * [dict get $mult $p]}]
}
set L $tree(committed)
set tu [unit_si [attr $L time_unit 1ns]]
set cu [unit_si [complex $L capacitive_load_unit {1 pf}]]
set vu [unit_si [attr $L voltage_unit 1V]]
set lu [unit_si [attr $L leakage_power_unit 1nW]]
set FLOOR [dict create time [expr {0.5e-12 / $tu}] cap [expr {1e-18 / $cu}] \
    energy [expr {1e-18 / ($cu * $vu)}] leakage [expr {1e-14 / $lu}] area 1e-4 other 1e-9]

# table templates: name -> {1 variable_1 2 variable_2 ...}
set TPL {}
foreach g [dict get $L groups] {
    if {[string match *_template [dict get $g type]]} {
        dict set TPL [lindex [dict get $g args] 0] \
            [dict create 1 [attr $g variable_1] 2 [attr $g variable_2] 3 [attr $g variable_3]]
    }
}
proc varkind {v} {
    if {[string match *capacitance* $v]} { return cap }
    if {[string match *transition* $v] || [string match *time* $v]} { return time }
    return other
}
# kind of the numbers of attribute `name` inside a group of type gtype with arguments gargs
proc kind {gtype gargs name} {
    global TPL TIMETAB
    if {[regexp {^index_(\d)$} $name -> n]} {
        set t [lindex $gargs 0] ;# the template's own name, or the template a table uses
        if {[dict exists $TPL $t $n]} { return [varkind [dict get $TPL $t $n]] }
        return other
    }
    if {$name eq "values"} {
        if {$gtype in $TIMETAB} { return time }
        if {$gtype in {rise_power fall_power power}} { return energy }
        return other
    }
    if {$name eq "value" && $gtype eq "leakage_power"} { return leakage }
    if {$name eq "area"} { return area }
    if {[string match *leakage_power* $name]} { return leakage }
    if {[string match *capacitance* $name]} { return cap }
    if {[string match *transition* $name] || [string match min_pulse_width* $name] || $name eq "min_period"} {
        return time
    }
    return other
}

# children of a group keyed for pairing: key -> group
proc keyed {g} {
    global IDENT
    set out {}; set seen {}
    foreach c [dict get $g groups] {
        set k "[dict get $c type]([join [dict get $c args] ,])"
        if {![llength [dict get $c args]] || [dict get $c args] eq {{}}} {
            foreach a $IDENT { set v [attr $c $a]; if {$v ne ""} { append k " $a=$v" } }
        }
        dict incr seen $k
        if {[dict get $seen $k] > 1} { append k " #[dict get $seen $k]" }
        dict set out $k $c
    }
    return $out
}
# simple and complex attributes of a group: name -> value (a repeated complex name gets " #n")
proc attrs {g} {
    set out [dict get $g attrs]; set seen {}
    foreach a [dict get $g complex] {
        set k [lindex $a 0]
        dict incr seen $k
        if {[dict get $seen $k] > 1} { append k " #[dict get $seen $k]" }
        dict set out $k [lindex $a 1]
    }
    return $out
}
# a value as a list of numbers, or "" if not all numeric
proc numbers {v} {
    set n [regexp -all -inline {[^\s,]+} [join $v " "]]
    if {![llength $n]} { return "" }
    foreach x $n { if {![string is double -strict $x]} { return "" } }
    return $n
}

set struct {}; set figs {}; set nfig 0; set worst {0 ""}
proc compare {path r c} {
    global SKIP FLOOR struct figs nfig worst
    set ra [attrs $r]; set ca [attrs $c]
    foreach k [lsort -unique [concat [dict keys $ra] [dict keys $ca]]] {
        if {[lindex $k 0] in $SKIP} continue
        if {![dict exists $ra $k]} { lappend struct "$path: attribute $k only in the committed file"; continue }
        if {![dict exists $ca $k]} { lappend struct "$path: attribute $k missing from the committed file"; continue }
        set rv [dict get $ra $k]; set cv [dict get $ca $k]
        set rn [numbers $rv]; set cn [numbers $cv]
        if {$rn eq "" || $cn eq ""} {
            if {$rv ne $cv} { lappend struct "$path: $k '$cv' (committed) vs '$rv' (regenerated)" }
            continue
        }
        if {[llength $rn] != [llength $cn]} {
            lappend struct "$path: $k has [llength $cn] numbers, regenerated [llength $rn]"; continue
        }
        set kd [kind [dict get $c type] [dict get $c args] [lindex $k 0]]
        set floor [dict get $FLOOR $kd]
        set i 0
        foreach x $rn y $cn {
            incr nfig
            set tol [expr {max(0.01 * abs($x), $floor)}]
            set err [expr {abs($y - $x)}]
            set rel [expr {$err / $tol}]
            if {$rel > [lindex $worst 0]} { set worst [list $rel "$path $k\[$i\] ($kd)"] }
            if {$err > $tol} {
                lappend figs [format "%s: %s\[%d\] (%s) committed %s regenerated %s (%+.2f %%, tolerance %.3g)" \
                    $path $k $i $kd $y $x [expr {$x != 0 ? 100.0 * ($y - $x) / abs($x) : 0}] $tol]
            }
            incr i
        }
    }
    set rg [keyed $r]; set cg [keyed $c]
    foreach k [lsort -unique [concat [dict keys $rg] [dict keys $cg]]] {
        if {![dict exists $rg $k]} { lappend struct "$path: group $k only in the committed file"; continue }
        if {![dict exists $cg $k]} { lappend struct "$path: group $k missing from the committed file"; continue }
        compare "$path/$k" [dict get $rg $k] [dict get $cg $k]
    }
}
compare "library([join [dict get $L args] ,])" $tree(lib) $tree(committed)

set ok 1
set failed {}
proc part {name good detail} {
    global failed
    if {![wl::verdict $name $good $detail]} { lappend failed $name }
    return $good
}
proc first {l} { return "[llength $l] items, first: [join [lrange $l 0 2] {; }]" }
set ok [expr {[part lib_structure [expr {![llength $struct]}] \
    [expr {[llength $struct] ? [first $struct] : "same groups and attributes"}]] && $ok}]
set ok [expr {[part lib_figures [expr {![llength $figs]}] [expr {[llength $figs] ? [first $figs] : \
    [expr {[lindex $worst 0] == 0 ? "$nfig numbers, all equal" : \
        [format "%d numbers within tolerance; closest to its limit: %s at %.0f %% of it" $nfig \
            [lindex $worst 1] [expr {100 * [lindex $worst 0]}]]}]}]] && $ok}]

# OpenSTA reads the committed file without a word
set libname [lindex [dict get $L args] 0]
set dir [expr {$opt(run_dir) ne "" ? [file normalize $opt(run_dir)] : [wl::rundir libcheck $libname]}]
file mkdir $dir
set script [file join $dir read_lib.tcl]
wl::writefile $script "read_liberty [list [file normalize $opt(committed)]]\nputs \"cells: \[llength \[get_lib_cells */*\]\]\"\n"
set rc [wl::run [file join $dir sta.log] sta -no_init -no_splash -exit $script]
set log [wl::readfile [file join $dir sta.log]]
set noise [lmap l [split $log \n] {expr {[regexp -nocase {warning|error} $l] ? $l : [continue]}}]
set cells [expr {[regexp {cells: (\d+)} $log -> n] ? $n : 0}]
set ok [expr {[part lib_sta [expr {$rc == 0 && ![llength $noise] && $cells > 0}] \
    [expr {[llength $noise] || $rc ? "exit $rc; [join [lrange $noise 0 2] {; }]" : "sta read $cells cells, no warnings"}]] && $ok}]
wl::verdict libcheck $ok "$libname: [expr {$ok ? "committed Liberty matches" : "committed Liberty differs: $failed"}]"
exit [expr {$ok ? 0 : 1}]
