# Clocked transient bench shared by flow/func.tcl and flow/swing.tcl: a seeded random D sequence,
# one ngspice deck driving CLK and D through kit buffers, .meas samples parsed back into Tcl, and
# a reader of extracted netlists that groups R-split nodes into nets (node names as in the CDL).
# Source after wl.tcl.
namespace eval bench {
    # Timing of the bench (ns). 250 MHz clock, 50 % duty. D takes the bit to capture d_lead before
    # each rising edge (1 ns of setup, 1 ns after the falling edge) and its complement d_trail after
    # it (1.5 ns: the capture window must have closed by then; 0.5 ns before the falling edge, so a
    # cell still transparent there, e.g. a clock chain too slow to close the window, passes the
    # complement to Q and fails). With D changing only while CLK is low a level latch would pass.
    variable period 4.0
    variable first_edge 2.0
    variable d_lead 1.0
    variable d_trail 1.5
    # 0: D changes only d_lead before each edge (no complement; used by the swing test)
    variable decoy 1
    # samples this long before an event (rising or falling edge)
    variable before 0.1
    variable driver sg13g2_buf_1
    # wire load on each buffer output besides the pin: edges at the pins of about 100 ps (20-80 %):
    # 97 ps rise / 75 ps fall at typ, 149 / 123 ps at slow (measured on the schematic CLK pin)
    variable edge_load 20f
}

# Deterministic bit sequence: 32-bit LCG (Numerical Recipes constants), the top bit of each state.
proc bench::bits {n seed} {
    set s [expr {$seed & 0xffffffff}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set s [expr {(1664525 * $s + 1013904223) & 0xffffffff}]
        lappend out [expr {($s >> 31) & 1}]
    }
    return $out
}

# Nominal time (ns) of rising edge k and the run length for n cycles.
proc bench::edge {k} { variable period; variable first_edge; expr {$first_edge + $k * $period} }
proc bench::tstop {n} { variable period; expr {[bench::edge $n] + 0.2} }
# D as a list of {time-ns bit}: the initial value at 0, then every change.
proc bench::dwave {bits} {
    variable d_lead; variable d_trail; variable decoy
    set ev [list [list 0 [lindex $bits 0]]]
    set cur [lindex $bits 0]
    set k 0
    foreach b $bits {
        set ch [list [expr {[bench::edge $k] - $d_lead}] $b]
        if {$decoy} { lappend ch [expr {[bench::edge $k] + $d_trail}] [expr {1 - $b}] }
        foreach {t v} $ch {
            if {$v != $cur} { lappend ev [list $t $v]; set cur $v }
        }
        incr k
    }
    return $ev
}
# Q sample for cycle k: just before rising edge k+1
proc bench::qsample {k} { variable before; expr {[bench::edge [expr {$k + 1}]] - $before} }

# Extracted (or schematic) netlist: the named subcircuit's ports, X devices and nets.
# Resistors (extresist splits a net into nodes joined by R) are merged; each net is named by a
# member whose name is a CDL name (no '.', '#' or '/'), else by its first node.
# Returns dict: ports, devices {name {model d g s b line}}, net {node -> netname}, nodes {net -> nodes}
proc bench::read_netlist {file cell} {
    set lines {}
    set cur ""
    foreach l [split [wl::readfile $file] \n] {
        if {[regexp {^\s*\+(.*)$} $l -> cont]} { append cur " $cont"; continue }
        if {$cur ne ""} { lappend lines $cur }
        set cur $l
    }
    if {$cur ne ""} { lappend lines $cur }
    set in 0; set ports {}; set devs {}; set rs {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt" && [string equal -nocase [lindex $w 1] $cell]} {
            set in 1; set ports [lrange $w 2 end]; continue
        }
        if {!$in} continue
        if {$k eq ".ends"} break
        switch -glob -- $k {
            x* { # X name d g s b model params: the kit MOS models are subcircuits
                 if {[llength $w] >= 6 && [string match -nocase sg13_* [lindex $w 5]]} {
                     dict set devs [lindex $w 0] [dict create d [lindex $w 1] g [lindex $w 2] \
                         s [lindex $w 3] b [lindex $w 4] model [lindex $w 5] line $l]
                 } }
            m* { dict set devs [lindex $w 0] [dict create d [lindex $w 1] g [lindex $w 2] \
                     s [lindex $w 3] b [lindex $w 4] model [lindex $w 5] line $l] }
            r* { lappend rs [lrange $w 1 2] }
        }
    }
    if {!$in} { wl::die "no .subckt $cell in $file" }
    # union-find over resistor ends
    array set up {}
    foreach r $rs { lassign $r a b
        set ra [bench::root up $a]; set rb [bench::root up $b]
        if {$ra ne $rb} { set up($ra) $rb } }
    set all $ports
    dict for {n d} $devs { foreach t {d g s b} { lappend all [dict get $d $t] } }
    foreach r $rs { lappend all {*}$r }
    set groups {}
    foreach n [lsort -unique $all] { dict lappend groups [bench::root up $n] $n }
    set net {}; set nodes {}
    dict for {root members} $groups {
        set name [lindex $members 0]
        foreach m $members { if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $m]} { set name $m; break } }
        foreach m $members { dict set net $m $name }
        dict set nodes $name $members
    }
    return [dict create ports $ports devices $devs net $net nodes $nodes]
}

proc bench::root {arr a} {
    upvar 1 $arr up
    while {[info exists up($a)]} { set a $up($a) }
    return $a
}

# The node to probe for a CDL net name (case-insensitive): the node named exactly so, else a node of
# the net carrying that name. Returns the node as written in the netlist, or "" when absent.
proc bench::probe_node {nl name} {
    dict for {netname members} [dict get $nl nodes] {
        if {![string equal -nocase $netname $name]} continue
        foreach m $members { if {[string equal -nocase $m $name]} { return $m } }
        return [lindex $members 0]
    }
    return ""
}

# ngspice deck: the cell under test (instance x1) on its own supply VDUT, CLK and D each from a
# ramp source through a kit buffer (separate supply) with a wire load, Q loaded with the spec's
# output load (sdc output_load).
# meas: list of {name expression-or-node time} samples (.meas tran find at=); extra: more lines.
proc bench::deck {cellname corner netlist n bits meas {extra {}}} {
    variable period; variable driver; variable edge_load
    set c [wl::corner $corner]
    set vdd [dict get $c vdd]
    set load [dict get [wl::spec] sdc output_load]
    # source ramps (0-100 %) into the kit buffers: the spec's input transition
    set ramp [dict get [wl::spec] sdc input_transition]
    set p [dict get [wl::cell $cellname] pins]
    set half [expr {$ramp / 2.0}]
    set L {}
    lappend L "* $cellname clocked bench: $n cycles at [format %g [expr {1000.0 / $period}]] MHz, corner $corner"
    lappend L ".lib cornerMOSlv.lib [dict get $c models]"
    lappend L ".include sg13g2_stdcell.spice"
    lappend L ".include [file normalize $netlist]"
    lappend L ".temp [dict get $c temp]"
    lappend L ".param vdd=$vdd"
    lappend L "VDUT vdut 0 {vdd}"
    lappend L "VDRV vdrv 0 {vdd}"
    # clock: 50 % crossing of the source at each nominal edge
    lappend L [format "VCK cks 0 PULSE(0 {vdd} %gn %gn %gn %gn %gn)" \
        [expr {[bench::edge 0] - $half}] $ramp $ramp [expr {$period / 2.0 - $ramp}] $period]
    set ev [bench::dwave $bits]
    set a [lindex $ev 0 1]
    set pwl [list 0 [expr {$a * $vdd}]]
    foreach e [lrange $ev 1 end] {
        lassign $e t b
        lappend pwl [format %gn [expr {$t - $half}]] [expr {$a * $vdd}] \
                    [format %gn [expr {$t + $half}]] [expr {$b * $vdd}]
        set a $b
    }
    lappend L "VD ds 0 PWL([join $pwl { }])"
    lappend L "XBCK clk cks vdrv 0 $driver"
    lappend L "XBD d ds vdrv 0 $driver"
    lappend L "CWCK clk 0 $edge_load" "CWD d 0 $edge_load"
    # subcircuit ports by the netlist's own order (names as in the CDL)
    set nl [bench::read_netlist $netlist $cellname]
    set conn {}
    foreach port [dict get $nl ports] {
        switch -- [string toupper $port] {
            CLK { lappend conn clk }  D { lappend conn d }  Q { lappend conn q }
            VDD { lappend conn vdut } VSS { lappend conn 0 }
            default { wl::die "bench: unexpected port $port of $cellname" }
        }
    }
    lappend L "X1 [join $conn { }] $cellname"
    lappend L "CQ q 0 [format %gp $load]"
    foreach m $meas {
        lassign $m name expr t
        lappend L [format ".meas tran %s find %s at=%.4fn" $name $expr $t]
    }
    lappend L {*}$extra
    return $L
}

# Write and run the deck in dir; returns dict name -> value of every .meas result printed.
proc bench::simulate {dir lines step tstop} {
    lappend lines ".tran $step [format %gn $tstop] 0 $step" ".end"
    wl::writefile [file join $dir bench.sp] [join $lines \n]\n
    set log [file join $dir bench.out]
    set rc [wl::ngspice $dir bench.sp $log]
    set out {}
    foreach l [split [wl::readfile $log] \n] {
        if {[regexp {^\s*(\w+)\s+=\s+([-+0-9.eE]+)} $l -> k v] && [string is double -strict $v]} {
            dict set out [string tolower $k] $v
        }
    }
    if {$rc != 0 && ![dict size $out]} { wl::die "ngspice failed (exit $rc), see $log" }
    return $out
}

# Copy of a netlist with some logical lines (continuations joined, as bench::read_netlist keeps them
# in `line`) replaced: hits is a dict old-line -> new text. Returns how many lines were replaced.
proc bench::rewrite_lines {netlist hits out} {
    set txt {}; set cur ""
    foreach l [split [wl::readfile $netlist] \n] {
        if {[regexp {^\s*\+(.*)$} $l -> cont]} { append cur " $cont"; continue }
        lappend txt $cur; set cur $l
    }
    if {$cur ne ""} { lappend txt $cur }
    set n 0; set res {}
    foreach l [lrange $txt 1 end] {
        if {[dict exists $hits $l]} { set l [dict get $hits $l]; incr n }
        lappend res $l
    }
    wl::writefile $out [join $res \n]\n
    return $n
}
