# The block's constraints and corner set-up against the written spec (spec/corners.tcl):
#   sdc      clock name and period, setup/hold uncertainty, input/output delay, input transition,
#            output load: every value the SDC sets equals the spec's, every spec value is set;
#   derates  set_timing_derate late/early on cell and net delays;
#   limits   set_max_transition, set_max_capacitance, set_max_fanout;
#   liberty  the ORFS config's ADDITIONAL_<CORNER>_LIBS name the spec's Liberty of that corner,
#            CORNERS lists the characterised corners, SDC_FILE is this SDC;
#   files    the timing script's record (block_sta.tcl: plan.json or used.json), by content: each
#            file's sha256 is the one the record states; every characterised corner read this SDC,
#            the kit's OpenRCX rules the spec names for it, our Liberty and the kit's of it.
# The SDC is read by Tcl itself (a safe interpreter whose SDC commands only record their
# arguments); an SDC command this checker does not know is a failure, not a skip.
#   tclsh flow/spec_check.tcl ?-sdc F? ?-config F? ?-record F? ?-spec F? design
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json

set options {
    {sdc.arg    "" "SDC (default block/<design>/constraint.sdc)"}
    {config.arg "" "ORFS config (default block/<design>/config.mk)"}
    {record.arg "" "block_sta.tcl record (default: a fresh `block_sta.tcl -plan`)"}
    {spec.arg   "" "spec file (default spec/corners.tcl)"}
}
set usage "?options? design"
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
if {[llength $argv] != 1} { wl::die [cmdline::usage $options $usage] }
set design [lindex $argv 0]
if {$opt(sdc) eq ""}    { set opt(sdc) [file join $wl::root block $design constraint.sdc] }
if {$opt(config) eq ""} { set opt(config) [file join $wl::root block $design config.mk] }
if {$opt(spec) eq ""} {
    set spec [wl::spec]
} else {
    if {![file exists $opt(spec)]} { wl::die "spec_check: no spec $opt(spec)" }
    source $opt(spec)
}
if {$opt(record) eq ""} {
    set d [wl::rundir block $design spec_plan]
    if {[catch {exec [info nameofexecutable] [file join [file dirname [info script]] block_sta.tcl] \
            -plan -run $d $design} msg]} { wl::die "spec_check: block_sta.tcl -plan failed: $msg" }
    set opt(record) [file join $d plan.json]
}
foreach f [list $opt(sdc) $opt(config) $opt(record)] {
    if {![file exists $f]} { wl::die "spec_check: missing $f" }
}
set sdcspec [dict get $spec sdc]
set allok 1
proc report {name problems detail} {
    global allok
    if {[llength $problems]} { set allok 0; set detail [join $problems "; "] }
    wl::verdict $name [expr {[llength $problems] == 0}] $detail
}
# values are compared as numbers, exactly: the SDC must say what the spec says
proc same {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && $a == $b} }

# ---------------------------------------------------------------- SDC, read by Tcl
set calls {}
proc rec {cmd args} { lappend ::calls [list $cmd $args]; return "" }
proc obj {kind args} { return [list $kind {*}$args] }
set sdci [interp create -safe]
foreach c {create_clock set_clock_uncertainty set_input_delay set_output_delay set_input_transition
           set_load set_timing_derate set_max_transition set_max_capacitance set_max_fanout} {
    interp alias $sdci $c {} rec $c
}
foreach c {get_ports get_clocks get_pins get_nets all_inputs all_outputs current_design} {
    interp alias $sdci $c {} obj $c
}
if {[catch {$sdci eval [wl::readfile $opt(sdc)]} msg]} {
    wl::verdict sdc_read 0 "[file tail $opt(sdc)] is not an SDC this check reads: $msg"
    exit 1
}

# split one call's words into flags/options and positional words
proc parse {words flags valopts} {
    set o [dict create]; set pos {}
    for {set i 0} {$i < [llength $words]} {incr i} {
        set w [lindex $words $i]
        if {$w in $flags} { dict set o $w 1 } \
        elseif {$w in $valopts} { dict set o $w [lindex $words [incr i]] } \
        elseif {[string match -* $w] && ![string is double -strict $w]} { return -code error "option $w" } \
        else { lappend pos $w }
    }
    return [list $o $pos]
}

set sdcp {}; set derp {}; set limp {}
set seen [dict create]
set derate [dict create]
set limits [dict create]
foreach call $calls {
    lassign $call cmd words
    if {[catch {
    switch -- $cmd {
        create_clock {
            lassign [parse $words {-add} {-name -period -waveform}] o pos
            dict incr seen clock
            if {[dict get $o -name] ne [dict get $sdcspec clock_name]} {
                lappend sdcp "clock name [dict get $o -name] (spec [dict get $sdcspec clock_name])"
            }
            if {![same [dict get $o -period] [dict get $sdcspec clock_period]]} {
                lappend sdcp "clock period [dict get $o -period] (spec [dict get $sdcspec clock_period])"
            }
        }
        set_clock_uncertainty {
            lassign [parse $words {-setup -hold} {}] o pos
            set v [lindex $pos 0]
            set both [expr {![dict exists $o -setup] && ![dict exists $o -hold]}]
            foreach k {setup hold} {
                if {$both || [dict exists $o -$k]} {
                    dict set seen uncertainty_$k 1
                    if {![same $v [dict get $sdcspec uncertainty_$k]]} {
                        lappend sdcp "$k uncertainty $v (spec [dict get $sdcspec uncertainty_$k])"
                    }
                }
            }
        }
        set_input_delay - set_output_delay {
            lassign [parse $words {-max -min -rise -fall -add_delay -clock_fall} {-clock}] o pos
            set k [expr {$cmd eq "set_input_delay" ? "input_delay" : "output_delay"}]
            dict set seen $k 1
            if {![same [lindex $pos 0] [dict get $sdcspec $k]]} {
                lappend sdcp "$k [lindex $pos 0] (spec [dict get $sdcspec $k])"
            }
            if {[dict get $o -clock] ne [list get_clocks [dict get $sdcspec clock_name]]
                && [dict get $o -clock] ne [dict get $sdcspec clock_name]} {
                lappend sdcp "$k relative to [dict get $o -clock], not clock [dict get $sdcspec clock_name]"
            }
        }
        set_input_transition {
            lassign [parse $words {-max -min -rise -fall} {}] o pos
            dict set seen input_transition 1
            if {![same [lindex $pos 0] [dict get $sdcspec input_transition]]} {
                lappend sdcp "input transition [lindex $pos 0] (spec [dict get $sdcspec input_transition])"
            }
        }
        set_load {
            lassign [parse $words {-max -min -rise -fall -pin_load -wire_load} {}] o pos
            dict set seen output_load 1
            if {![same [lindex $pos 0] [dict get $sdcspec output_load]]} {
                lappend sdcp "output load [lindex $pos 0] (spec [dict get $sdcspec output_load])"
            }
        }
        set_timing_derate {
            # per-object, clock-only or data-only derates are not in the spec: unknown options fail
            lassign [parse $words {-early -late -cell_delay -net_delay -rise -fall} {}] o pos
            if {[llength $pos] != 1} { error "set_timing_derate on objects: $pos" }
            set sides [lmap s {early late} {expr {[dict exists $o -$s] ? $s : [continue]}}]
            if {![llength $sides]} { set sides {early late} }
            set kinds [lmap s {cell net} {expr {[dict exists $o -${s}_delay] ? $s : [continue]}}]
            if {![llength $kinds]} { set kinds {cell net} }
            foreach s $sides { foreach k $kinds { dict set derate $s,$k [lindex $pos 0] } }
        }
        set_max_transition - set_max_capacitance - set_max_fanout {
            lassign [parse $words {} {}] o pos
            set k [string range $cmd 4 end]
            if {[lindex $pos 1] ne "current_design"} { error "$cmd on [lindex $pos 1], not the design" }
            if {[dict exists $limits $k]} { error "$cmd set twice" }
            dict set limits $k [lindex $pos 0]
        }
    }
    } msg]} {
        lappend sdcp "$cmd: $msg"
    }
}
if {[dict exists $seen clock] && [dict get $seen clock] != 1} { lappend sdcp "[dict get $seen clock] clocks" }
foreach k {clock uncertainty_setup uncertainty_hold input_delay output_delay input_transition output_load} {
    if {![dict exists $seen $k]} { lappend sdcp "no $k in the SDC" }
}
report sdc_values $sdcp "clock [dict get $sdcspec clock_name] [dict get $sdcspec clock_period] ns,\
 uncertainty [dict get $sdcspec uncertainty_setup]/[dict get $sdcspec uncertainty_hold],\
 io delay [dict get $sdcspec input_delay]/[dict get $sdcspec output_delay],\
 transition [dict get $sdcspec input_transition], load [dict get $sdcspec output_load] as the spec"

foreach s {late early} {
    foreach k {cell net} {
        if {![dict exists $derate $s,$k]} {
            lappend derp "no $s $k-delay derate"
        } elseif {![same [dict get $derate $s,$k] [dict get $spec derates $s]]} {
            lappend derp "$s $k-delay derate [dict get $derate $s,$k] (spec [dict get $spec derates $s])"
        }
    }
}
report sdc_derates $derp "late [dict get $spec derates late], early [dict get $spec derates early] on cells and nets"

dict for {k v} [dict get $spec limits] {
    if {![dict exists $limits $k]} {
        lappend limp "no set_$k"
    } elseif {![same [dict get $limits $k] $v]} {
        lappend limp "$k [dict get $limits $k] (spec $v)"
    }
}
foreach k [dict keys $limits] {
    if {![dict exists $spec limits $k]} { lappend limp "$k is not in the spec" }
}
report sdc_limits $limp "[dict get $spec limits]"

# ---------------------------------------------------------------- ORFS config
set cfg [dict create]
foreach line [split [wl::readfile $opt(config)] \n] {
    if {[regexp {^\s*(?:export\s+)?([A-Z_0-9]+)\s*(\+|\?|:)?=\s*(.*?)\s*$} $line -> var op val]} {
        if {$op eq "+"} { dict append cfg $var " $val" } else { dict set cfg $var $val }
    }
}
set libp {}
set chars [dict get $spec characterised]
set corners [expr {[dict exists $cfg CORNERS] ? [dict get $cfg CORNERS] : ""}]
if {[lsort $corners] ne [lsort $chars]} { lappend libp "CORNERS {$corners}, spec characterises {$chars}" }
foreach c $chars {
    set var ADDITIONAL_[string toupper $c]_LIBS
    set want [dict get $spec corners $c lib].lib
    set got [expr {[dict exists $cfg $var] ? [lmap f [dict get $cfg $var] {file tail $f}] : {}}]
    if {[lsearch -exact $got $want] < 0} { lappend libp "$var {$got} lacks $want" }
    foreach g $got {
        if {$g ne $want && [string match wordlatch_* $g]} { lappend libp "$var names $g, not $want" }
    }
}
set sdcf [expr {[dict exists $cfg SDC_FILE] ? [file tail [dict get $cfg SDC_FILE]] : ""}]
if {$sdcf ne [file tail $opt(sdc)]} { lappend libp "SDC_FILE $sdcf is not [file tail $opt(sdc)]" }
report config_liberty $libp "CORNERS {$corners}; [join [lmap c $chars {format %s:%s $c [dict get $spec corners $c lib]}] {, }]"

# ---------------------------------------------------------------- the files the timing read
# By content, not by name. The record (block_sta.tcl) gives each file a corner read as its full
# path and sha256. record_sums: each sum is the sum of the file it names (the record is checked,
# not trusted). The contents (sums of the named files) must then equal those of the files the spec
# means: timing_sdc the SDC checked above; corner_rcx the kit's OpenRCX rules the spec names for
# the corner; corner_liberty our Liberty of the corner (build/lib) and the kit's, nothing else.
if {[catch {json::json2dict [wl::readfile $opt(record)]} rec]
    || [catch {dict exists $rec corners} has] || !$has} {
    report record_sums [list "[file tail $opt(record)] is not a timing record: $rec"] ""
    exit 1
}
set kit [wl::kit]
proc short {sum} { expr {$sum eq "" ? "none" : "[string range $sum 0 11].."} }
proc sum_of {f} { expr {[file isfile $f] ? [wl::sha256 $f] : ""} }
# one record entry: {path sum-of-the-file-named}; problems go to record_sums
set sump {}
proc entry {c what e} {
    global sump
    if {[catch {dict get $e path} p] || [catch {dict get $e sha256} s]} {
        lappend sump "$c $what: {$e} is not a path with its sha256"
        return [list $e ""]
    }
    set got [sum_of $p]
    if {$got eq ""} {
        lappend sump "$c $what: $p does not exist"
    } elseif {$got ne $s} {
        lappend sump "$c $what: the record's sha256 [short $s] is not that of $p ([short $got])"
    }
    return [list $p $got]
}
set sdcsum [sum_of $opt(sdc)]
set tsdc {}; set trcx {}; set tlib {}
set rcorners [dict get $rec corners]
if {[lsort [dict keys $rcorners]] ne [lsort $chars]} {
    lappend trcx "record has corners {[dict keys $rcorners]}, spec characterises {$chars}"
}
dict for {c d} $rcorners {
    foreach k {sdc rcx liberty} {
        if {![dict exists $d $k]} { lappend sump "$c: no $k in the record"; dict set d $k {} }
    }
    lassign [entry $c SDC [dict get $d sdc]] p got
    if {$got ne $sdcsum} {
        lappend tsdc "$c read SDC $p ([short $got]), not the content of $opt(sdc) ([short $sdcsum])"
    }
    lassign [entry $c rules [dict get $d rcx]] p got
    set libs [lmap e [dict get $d liberty] {entry $c Liberty $e}]
    if {![dict exists $spec corners $c]} { lappend trcx "corner $c is not in the spec"; continue }
    set sc [dict get $spec corners $c]
    set want [file join $kit libs.tech librelane openrcx [dict get $sc rcx]]
    if {$got ne [sum_of $want]} {
        lappend trcx "$c read rules $p ([short $got]), not the content of the spec's $want ([short [sum_of $want]])"
    }
    set wants [list [file join $wl::build lib [dict get $sc lib].lib] \
                    [file join $kit libs.ref sg13g2_stdcell lib [dict get $sc kitlib].lib]]
    set wsums [lmap w $wants {sum_of $w}]
    foreach w $wants ws $wsums {
        if {$ws eq ""} { lappend tlib "$c: the spec's Liberty $w does not exist"; continue }
        if {$ws ni [lmap l $libs {lindex $l 1}]} { lappend tlib "$c read no Liberty with the content of $w" }
    }
    foreach l $libs {
        if {[lindex $l 1] ni $wsums} { lappend tlib "$c also read [lindex $l 0] ([short [lindex $l 1]])" }
    }
}
report record_sums $sump "every file the record names has the sha256 it states"
report timing_sdc $tsdc "every corner read the content of [file tail $opt(sdc)]"
report corner_rcx $trcx "by content: [join [lmap c $chars {format %s:%s $c [dict get $spec corners $c rcx]}] {, }]"
report corner_liberty $tlib "by content: [join [lmap c $chars {format %s:%s+%s $c [dict get $spec corners $c lib] [dict get $spec corners $c kitlib]}] {, }]"
exit [expr {$allok ? 0 : 1}]
