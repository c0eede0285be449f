# Shared pieces of the independent ngspice benches (flow/resim.tcl, flow/compare.tcl):
# deck head for a corner, port order of a netlist, buffer-driven pins, running ngspice with a
# result cache, reading .meas results. Written apart from the characteriser (flow/char/).
source [file join [file dirname [info script]] wl.tcl]
package require md5

namespace eval sb {
    variable stdcell_spice ""
}

# Port order of .subckt <cell> in a netlist (continuation lines joined).
proc sb::ports {netlist cell} {
    set txt [string map {"\n+" " "} [wl::readfile $netlist]]
    foreach l [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $l -> rest]} {
            return [lmap p $rest {expr {[string match *=* $p] ? [continue] : $p}}]
        }
    }
    wl::die "no .subckt $cell in $netlist"
}

# An X line for the cell under test: pins maps port name -> net (ports not named go to an error).
proc sb::instance {name netlist cell pins} {
    set nets {}
    foreach p [sb::ports $netlist $cell] {
        if {![dict exists $pins $p]} { wl::die "port $p of $cell not connected by the bench" }
        lappend nets [dict get $pins $p]
    }
    return "$name $nets $cell"
}

proc sb::stdcell_spice {} {
    return [file join [wl::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# The kit's schematic subcircuits of a few cells (drivers, loads) into one file of the run folder:
# including the whole kit netlist would also define the kit register we extract ourselves.
proc sb::kit_subckts {file cells} {
    set out {}
    set keep 0
    foreach l [split [wl::readfile [sb::stdcell_spice]] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} { set keep [expr {$n in $cells}] }
        if {$keep} { lappend out $l }
        if {[regexp -nocase {^\.ends} $l]} { set keep 0 }
    }
    wl::writefile $file [join $out \n]\n
    return $file
}

# Deck head: corner models, temperature, supplies. vdut feeds ONLY the cell under test;
# vdrv feeds the drivers (kit buffers) and any load cells. drivers: file of kit subcircuits.
proc sb::head {title corner netlists drivers} {
    set c [wl::corner $corner]
    set out [list "* $title" ".lib cornerMOSlv.lib [dict get $c models]"]
    if {$drivers ne ""} { lappend out ".include $drivers" }
    foreach n $netlists { lappend out ".include [file normalize $n]" }
    lappend out ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]" \
        "Vdrv vdrv 0 {vdd}" "Vdut vdut 0 {vdd}"
    return $out
}

# A pin driven by a kit buffer (sg13g2_buf_N, input fed by an ideal source with 50 ps ramps):
# net <pin>_b carries an extra capacitor cap (F) that sets the slew, and a 0 V source V<pin>s
# in series into the pin measures the pin current. src is the ngspice source spec of the input.
proc sb::driven_pin {pin src cap {buf sg13g2_buf_1}} {
    return [list "V${pin}in ${pin}_in 0 $src" \
        "X${pin}drv ${pin}_b ${pin}_in vdrv 0 $buf" \
        "C${pin}x ${pin}_b 0 $cap" \
        "V${pin}s ${pin}_b $pin 0"]
}

# A PWL source from a list of levels (0/1) applied at times (s), edges with ramp tr.
proc sb::pwl {times levels vdd tr} {
    set pts [list 0 [expr {[lindex $levels 0] * $vdd}]]
    set prev [lindex $levels 0]
    foreach t $times l $levels {
        if {$l == $prev} continue
        lappend pts [format %.8g $t] [expr {$prev * $vdd}] [format %.8g [expr {$t + $tr}]] [expr {$l * $vdd}]
        set prev $l
    }
    return "pwl([join $pts { }])"
}

# Run a deck in dir; returns a dict of .meas results (name -> value; failed ones absent).
# Cache: ngspice is deterministic, so a deck whose text, included netlists and kit are all
# unchanged is not re-run when cachedir holds its log (key = md5 of all of them).
proc sb::run {dir name lines {cachedir ""}} {
    set deck [join $lines \n]\n.end\n
    set f [file join $dir $name.sp]
    wl::writefile $f $deck
    set log [file join $dir $name.log]
    set key ""
    if {$cachedir ne ""} {
        # included files by content, not by path (run folders differ between cases)
        set blob ""
        foreach l $lines {
            if {[regexp {^\.include\s+(\S+)} $l -> inc]} { append blob [wl::readfile $inc] } else { append blob $l\n }
        }
        append blob [wl::kit]
        set key [string tolower [md5::md5 -hex $blob]]
        set cached [file join $cachedir $key.log]
        if {[file exists $cached]} {
            file copy -force $cached $log
            return [sb::meas $log]
        }
    }
    # ngspice sometimes stops with "Timestep too small" at a PWL breakpoint when the maximum step
    # equals the print step; retry with the maximum step 7 % smaller (at most 3 times)
    for {set try 0} {1} {incr try} {
        set rc [wl::ngspice $dir $name.sp $log]
        set txt [wl::readfile $log]
        if {$try >= 3 || ![string match "*Timestep too small*" $txt]} break
        set lines [lmap l $lines {
            if {[regexp {^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $l -> a b c d]} {
                set l ".tran $a $b $c [format %.6g [expr {$d * 0.93}]]"
            }
            set l
        }]
        wl::writefile $f [join $lines \n]\n.end\n
    }
    if {$rc != 0 || [regexp -line {simulation\(s\) aborted|Transient solution failed|^Warning: redefinition} $txt]} {
        wl::die "ngspice failed on $f (exit $rc): see $log"
    }
    if {$key ne ""} { file mkdir $cachedir; file copy -force $log [file join $cachedir $key.log] }
    return [sb::meas $log]
}

proc sb::meas {log} {
    set out {}
    foreach l [split [wl::readfile $log] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $l -> n v]} {
            dict set out [string tolower $n] $v
        }
    }
    return $out
}

proc sb::get {m name} {
    set name [string tolower $name]
    if {![dict exists $m $name]} { return "" }
    return [dict get $m $name]
}

# 20-80 % slew and 50 % crossing measures of a node (n-th rising / falling edge after td).
proc sb::meas_slew {name node dir n vdd td} {
    set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
    if {$dir eq "rise"} {
        return ".meas tran $name trig v($node) val=$lo rise=$n td=$td targ v($node) val=$hi rise=$n td=$td"
    }
    return ".meas tran $name trig v($node) val=$hi fall=$n td=$td targ v($node) val=$lo fall=$n td=$td"
}
proc sb::meas_delay {name from fdir to tdir vdd td} {
    set h [expr {0.5 * $vdd}]
    return ".meas tran $name trig v($from) val=$h $fdir=1 td=$td targ v($to) val=$h $tdir=1 td=$td"
}

# A register's pins by role from its cell.tcl: dict CLK <clocked_on> D <next_state> Q <the output
# whose function is the ff state>; stops when the cell is no register (cell.tcl without an ff).
proc sb::reg_pins {cellname} {
    set cdef [wl::cell $cellname]
    if {![dict exists $cdef ff]} { wl::die "$cellname is not a register (its cell.tcl has no ff)" }
    set ff [dict get $cdef ff]
    dict for {p d} [dict get $cdef pins] {
        if {[dict exists $d function] && [dict get $d function] eq [dict get $ff state]} {
            return [dict create CLK [dict get $ff clocked_on] D [dict get $ff next_state] Q $p]
        }
    }
    wl::die "$cellname: no output pin with function [dict get $ff state]"
}

# Tune the capacitors on driven pins until every measured slew is within 0.5 % of target (s):
# a secant on slew(C) per pin, the first step proportional, at most maxit runs. caps: dict pin ->
# starting capacitor (F); measure: a command prefix called with the run number and the caps dict,
# returning a dict pin -> measured slew. Returns dict pin -> {cap slew} of the last run (the caps
# that produced it); dies with what when it does not converge.
proc sb::tune_caps {caps target maxit measure what} {
    set hist [dict map {p c} $caps {list}]
    for {set it 0} {$it < $maxit} {incr it} {
        set slews [{*}$measure $it $caps]
        set done 1
        dict for {p c} $caps {
            set s [dict get $slews $p]
            if {$s eq ""} { wl::die "$what: no $p slew measured (run $it)" }
            dict lappend hist $p $c $s
            if {abs($s / $target - 1) > 0.005} { set done 0 }
            set h [dict get $hist $p]
            if {[llength $h] >= 4} {
                lassign [lrange $h end-3 end] c0 s0 c1 s1
                set cn [expr {$c1 + ($target - $s1) * ($c1 - $c0) / ($s1 - $s0)}]
            } else {
                set cn [expr {$c * $target / $s}]
            }
            dict set caps $p [expr {max(0.0, $cn)}]
        }
        if {$done} { return [dict map {p h} $hist {lrange $h end-1 end}] }
    }
    wl::die "$what: slew calibration did not converge: $hist"
}
