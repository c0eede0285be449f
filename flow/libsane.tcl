# Sanity checker of a generated Liberty file: OpenSTA reads it without a warning, its units,
# thresholds, corner and table indices are the spec's, and its figures are sane.
#   tclsh flow/libsane.tcl [--corner typ] file.lib
# The corner defaults to the one whose libname is the file's library name.
# Prints PASS/FAIL libsane: ...; exit 0 pass, 1 caught failure, 2 usage/tool error.
package require cmdline
source [file join [file dirname [info script]] lib wl.tcl]
source [file join [file dirname [info script]] lib libertyread.tcl]

set opts {{corner.arg "" "corner (default: from the library name)"}}
set usage "libsane.tcl \[--corner c] file.lib"
if {[catch {array set o [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
if {[llength $argv] != 1} { wl::die "usage: $usage" }
set file [file normalize [lindex $argv 0]]
if {![file exists $file]} { wl::die "libsane: no file $file" }
if {[auto_execok sta] eq ""} { wl::die "libsane: OpenSTA (sta) not on PATH" }
set spec [wl::spec]
set L [dict get $spec liberty]
set errs {}
proc err {m} { lappend ::errs $m }

# 1. OpenSTA: any warning or error while reading fails the check
set d [wl::rundir tmp libsane [pid]]
wl::writefile [file join $d read.tcl] "read_liberty {$file}\n"
catch {exec -ignorestderr sta -no_init -no_splash -exit [file join $d read.tcl] 2>@1} out
file delete -force $d
foreach l [split $out \n] {
    if {[regexp -nocase {^\s*(warning|error)} $l]} { err "OpenSTA: [string trim $l]" }
}

# 2. our own reading: header, indices, sanity
if {[catch {set lg [lindex [lib::read $file] 0]} msg]} {
    err "parse: $msg"
    set lg ""
}
proc near {a b} { expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))} }
proc same_list {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {![string is double -strict $x] || ![near $x $y]} { return 0 } }
    return 1
}
if {$lg ne "" && [dict get $lg type] eq "library"} {
    set name [lindex [dict get $lg args] 0]
    set corner $o(corner)
    if {$corner eq ""} {
        dict for {c cd} [dict get $spec corners] { if {[dict get $cd lib] eq $name} { set corner $c } }
    }
    if {$corner eq ""} { err "library $name is not a corner's libname in the spec" } else {
        set cd [wl::corner $corner]
        if {[dict get $cd lib] ne $name} { err "library name $name, spec says [dict get $cd lib]" }
        foreach {a v} [list nom_voltage [dict get $cd vdd] nom_temperature [dict get $cd temp]] {
            set x [lib::attr $lg $a]
            if {$x eq "" || ![near $x $v]} { err "$a is '$x', spec $v" }
        }
        set oc [lib::group $lg operating_conditions]
        if {$oc eq "" || ![near [lib::attr $oc voltage 0] [dict get $cd vdd]] || ![near [lib::attr $oc temperature -999] [dict get $cd temp]]} {
            err "operating_conditions do not match the corner"
        }
    }
    foreach {a v} [list time_unit [dict get $L time_unit] voltage_unit [dict get $L voltage_unit] \
                   leakage_power_unit [dict get $L leakage_power_unit]] {
        if {[lib::attr $lg $a] ne $v} { err "$a is '[lib::attr $lg $a]', spec '$v'" }
    }
    foreach e {rise fall} {
        foreach {a v} [list input_threshold_pct_$e [dict get $L delay_threshold_pct] output_threshold_pct_$e [dict get $L delay_threshold_pct] \
                       slew_lower_threshold_pct_$e [dict get $L slew_lower_pct] slew_upper_threshold_pct_$e [dict get $L slew_upper_pct]] {
            set x [lib::attr $lg $a]
            if {$x eq "" || ![near $x $v]} { err "$a is '$x', spec $v" }
        }
    }
    # templates: delay / power tables on the delay indices, constraints on the constraint index
    set want [dict create \
        input_net_transition [dict get $L delay_index_1] total_output_net_capacitance [dict get $L delay_index_2] \
        input_transition_time [dict get $L delay_index_1] \
        related_pin_transition [dict get $L constraint_index] constrained_pin_transition [dict get $L constraint_index]]
    set tmpl {}
    foreach g [concat [lib::groups $lg lu_table_template] [lib::groups $lg power_lut_template]] {
        set tn [lindex [dict get $g args] 0]
        set dims {}
        foreach n {1 2} {
            set var [lib::attr $g variable_$n]
            if {$var eq ""} continue
            set idx [lib::numbers $g index_$n]
            if {![dict exists $want $var]} { err "template $tn: unexpected variable $var"; continue }
            if {![same_list $idx [dict get $want $var]]} { err "template $tn index_$n ($var) is not the spec's: $idx" }
            lappend dims [llength $idx]
        }
        dict set tmpl $tn $dims
    }
    # every table: its template exists, its own indices (if any) are the template's, its size fits
    proc tables {g path} {
        upvar tmpl tmpl
        set out {}
        foreach c [dict get $g groups] {
            set t [dict get $c type]
            if {[lib::numbers $c values] ne "" && [dict exists $tmpl [lindex [dict get $c args] 0]]} {
                lappend out [list "$path/$t" $c]
            } elseif {[lib::numbers $c values] ne ""} {
                lappend out [list "$path/$t" $c]
            }
            lappend out {*}[tables $c "$path/$t\([lindex [dict get $c args] 0])"]
        }
        return $out
    }
    set ncells 0
    foreach cg [lib::groups $lg cell] {
        incr ncells
        set cn [lindex [dict get $cg args] 0]
        foreach tb [tables $cg $cn] {
            lassign $tb p g
            set tn [lindex [dict get $g args] 0]
            if {![dict exists $tmpl $tn]} { err "$p: template '$tn' not defined"; continue }
            set dims [dict get $tmpl $tn]
            foreach n {1 2} {
                set own [lib::numbers $g index_$n]
                if {$own ne ""} {
                    set tg [lib::group $lg lu_table_template $tn]
                    if {$tg eq ""} { set tg [lib::group $lg power_lut_template $tn] }
                    if {![same_list $own [lib::numbers $tg index_$n]]} { err "$p: index_$n differs from template $tn" }
                }
            }
            set v [lib::numbers $g values]
            set need [expr {[llength $dims] == 2 ? [lindex $dims 0] * [lindex $dims 1] : [lindex $dims 0]}]
            if {[llength $v] != $need} { err "$p: [llength $v] values, template $tn needs $need" }
            foreach x $v { if {![string is double -strict $x]} { err "$p: value '$x' is not a number"; break } }
        }
        # sanity of the figures
        set a [lib::attr $cg area 0]
        if {!([string is double -strict $a] && $a > 0)} { err "$cn: area '$a'" }
        set lk [lib::attr $cg cell_leakage_power 0]
        if {!([string is double -strict $lk] && $lk > 0)} { err "$cn: cell_leakage_power '$lk'" }
        foreach p [lib::groups $cg pin] {
            set pn [lindex [dict get $p args] 0]
            if {[lib::attr $p direction] eq "input"} {
                set c [lib::attr $p capacitance 0]
                if {!([string is double -strict $c] && $c > 0 && $c < 0.1)} { err "$cn/$pn: capacitance '$c' pF" }
            }
            foreach t [lib::groups $p timing] {
                set tt [lib::attr $t timing_type combinational]
                if {$tt in {rising_edge falling_edge combinational}} {
                    foreach k {cell_rise cell_fall rise_transition fall_transition} {
                        set g [lib::group $t $k]
                        if {$g eq ""} { err "$cn/$pn $tt: no $k"; continue }
                        set v [lib::numbers $g values]
                        foreach x $v { if {!([string is double -strict $x] && $x > 0)} { err "$cn/$pn $k: value $x is not > 0"; break } }
                        # monotonic in load: each row must not decrease along index_2
                        set n2 [llength [dict get $L delay_index_2]]
                        for {set r 0} {$r < [llength $v] / $n2} {incr r} {
                            for {set j 1} {$j < $n2} {incr j} {
                                set x0 [lindex $v [expr {$r * $n2 + $j - 1}]]; set x1 [lindex $v [expr {$r * $n2 + $j}]]
                                if {[string is double -strict $x0] && [string is double -strict $x1] && $x1 < $x0} {
                                    err "$cn/$pn $k: decreases with load (row $r)"
                                }
                            }
                        }
                    }
                }
                if {$tt eq "min_pulse_width"} {
                    foreach k {rise_constraint fall_constraint} {
                        foreach x [lib::numbers [lib::group $t $k] values] { if {!($x > 0)} { err "$cn/$pn min_pulse_width $k: $x" } }
                    }
                }
            }
            # setup + hold (same D edge) is the window D must be stable: it must be positive
            set su ""; set ho ""
            foreach t [lib::groups $p timing] {
                if {[lib::attr $t timing_type] eq "setup_rising"} { set su $t }
                if {[lib::attr $t timing_type] eq "hold_rising"}  { set ho $t }
            }
            if {$su ne "" && $ho ne ""} {
                foreach k {rise_constraint fall_constraint} {
                    foreach s [lib::numbers [lib::group $su $k] values] h [lib::numbers [lib::group $ho $k] values] {
                        if {[string is double -strict $s] && [string is double -strict $h] && $s + $h <= 0} {
                            err "$cn/$pn: setup + hold <= 0 ($k: $s + $h)"; break
                        }
                    }
                }
            }
        }
    }
    if {$ncells == 0} { err "no cell group" }
} elseif {$lg ne ""} {
    err "top group is '[dict get $lg type]', not library"
}

if {[llength $errs]} {
    wl::verdict libsane 0 "[file tail $file]: [llength $errs] problem(s); first: [lindex $errs 0]"
    foreach e [lrange $errs 1 9] { puts "  $e" }
    exit 1
}
wl::verdict libsane 1 "[file tail $file]: OpenSTA reads it without warnings; spec units, corner, indices; figures sane"
exit 0
