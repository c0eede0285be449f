# Characterisation driver: tclsh flow/char/char.tcl [--corners "typ slow fast"] [--netlist file |
#   --view pex|sch] [--celldef file] [--out dir] <cells>
# Each cell and corner is split into independent ngspice sessions (flow/char/session.tcl): the
# delay table row by row (one session per CLK transition), setup rise / fall and hold rise / fall
# (one each), minimum pulse width, D pin charge, leakage; first, one session per corner measures
# the driver waveform every edge is shaped from. All sessions run side by side through
# wl::parallel (as many as nproc, or the slots of the test runner's pool), one thread each, one
# folder each: build/cells/<cell>/char/<corner>/<session>/. Results: <out>/<corner>.json
# (flow/char/results.tcl). --celldef: the cell.tcl of a cell that is not in cells/ (one cell).
package require cmdline
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib extraction.tcl]
source [file join $here results.tcl]

set opts {
    {corners.arg ""   "corners from spec/corners.tcl (default: the spec's characterised corners)"}
    {netlist.arg ""   "netlist to characterise (one cell only); default: the --view netlist"}
    {view.arg    pex  "pex (extracted R+C, default) or sch (pre-layout, from the CDL)"}
    {celldef.arg ""   "cell.tcl of a cell not in cells/ (one cell; with --netlist)"}
    {out.arg     ""   "output folder (default build/cells/<cell>/char)"}
}
set usage "char.tcl \[options] cells..."
if {[catch {array set o [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
set cells $argv
if {![llength $cells]} { wl::die "usage: $usage" }
if {($o(netlist) ne "" || $o(celldef) ne "") && [llength $cells] != 1} { wl::die "--netlist and --celldef take one cell" }
if {$o(view) ni {pex sch}} { wl::die "--view is pex or sch" }
wl::kit
set spec [wl::spec]
if {$o(corners) eq ""} { set o(corners) [dict get $spec characterised] }
foreach c $o(corners) { wl::corner $c }

proc celldef {cellname} {
    global o
    if {$o(celldef) eq ""} { return [wl::cell $cellname] }
    source $o(celldef)
    if {[dict get $cell name] ne $cellname} { wl::die "char: $o(celldef) defines [dict get $cell name], not $cellname" }
    return $cell
}

# the register's bits: {D Q} pin pairs (cell.tcl `bits`, else the one D and the function pin)
proc bits_of {c} {
    if {[dict exists $c bits]} { return [dict get $c bits] }
    set q ""
    dict for {p a} [dict get $c pins] { if {[dict exists $a function]} { set q $p } }
    return [list [list [dict get $c ff next_state] $q]]
}

# bench node of each port of the cell's subcircuit, from its pins in the cell definition
proc bench_ports {c netlist} {
    set cellname [dict get $c name]
    set txt [string map {"\n+" " "} [wl::readfile $netlist]]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cellname\\s+(\[^\\n\]*)$" $txt -> ports]} {
        wl::die "char: no .subckt $cellname in $netlist"
    }
    set role [dict create [dict get $c ff clocked_on] ck]
    set k 0
    foreach b [bits_of $c] { lassign $b d q; dict set role $d d$k; dict set role $q q$k; incr k }
    dict for {p a} [dict get $c pins] {
        if {[dict get $a use] eq "power"} { dict set role $p vddc }
        if {[dict get $a use] eq "ground"} { dict set role $p 0 }
    }
    set out {}
    foreach p $ports {
        if {[string match *=* $p]} break
        set r ""
        dict for {pin x} $role { if {[string equal -nocase $pin $p]} { set r $x } }
        if {$r eq ""} { wl::die "char: do not know how to drive port $p of $cellname" }
        lappend out $r
    }
    return $out
}

proc netlist_of {cellname} {
    global o
    if {$o(netlist) ne ""} { set f [file normalize $o(netlist)] } \
    elseif {$o(view) eq "sch"} { set f [wl::schematic_netlist $cellname] } \
    else { set f [wl::view $cellname pex] }
    if {![file exists $f]} { wl::die "char: no netlist $f (run the export first, or --view sch)" }
    return $f
}

proc seconds {l scale} { return [lmap x $l {expr {$x * $scale}}] }
set L [dict get $spec liberty]
set idx [dict create d1 [seconds [dict get $L delay_index_1] 1e-9] d2 [seconds [dict get $L delay_index_2] 1e-12] \
    ci [seconds [dict get $L constraint_index] 1e-9]]
set session [list [info nameofexecutable] [file join $here session.tcl]]
# each session's CPU time (user + system of tclsh and its ngspice) beside it, by GNU time
proc timed {sd} {
    global session
    if {![file executable /usr/bin/time]} { return [concat $session [list [file join $sd session.txt]]] }
    return [concat [list /usr/bin/time -f "%e %U %S" -o [file join $sd time.txt]] $session [list [file join $sd session.txt]]]
}

# this run's own folder for the shape sessions and the logs (another run beside it, such as a
# test's, keeps apart): --out, else build/char
set scratch [expr {$o(out) ne "" ? [file normalize $o(out)] : [wl::rundir char]}]
# ---- phase 1: the driver waveform of each corner ----
set shapedir [file join $scratch shape]
file mkdir $shapedir
set jobs {}
foreach corner $o(corners) {
    set cd [wl::corner $corner]
    set d [file join $shapedir $corner]
    file mkdir $d
    wl::writefile [file join $d session.txt] [dict create kind shape corner $corner models [dict get $cd models] \
        vdd [dict get $cd vdd] temp [dict get $cd temp]]
    lappend jobs [list shape_$corner [concat $session [list [file join $d session.txt]]]]
}
set t0 [clock milliseconds]
set codes [wl::parallel $jobs $shapedir]
array set shape {}
foreach corner $o(corners) {
    set log [wl::readfile [file join $shapedir shape_$corner.log]]
    if {[dict get $codes shape_$corner] != 0 || ![regexp -line {^SHAPE (.*)$} $log -> sh]} {
        wl::die "char: the driver waveform at $corner failed ([file join $shapedir shape_$corner.log])"
    }
    set shape($corner) $sh
}

# ---- phase 2: every cell's sessions ----
set kinds {}
foreach i [lsearch -all [dict get $idx d1] *] { lappend kinds [list delay_$i delay [lmap j [lsearch -all [dict get $idx d2] *] {list $i $j}]] }
foreach k {setup_rise setup_fall hold_rise hold_fall mpw dcap leak} { lappend kinds [list $k $k {}] }
set jobs {}
set plan {}
foreach cellname $cells {
    set c [celldef $cellname]
    set nl [netlist_of $cellname]
    set outdir [expr {$o(out) ne "" ? [file normalize $o(out)] : [wl::view $cellname char]}]
    set ports [bench_ports $c $nl]
    set bits [llength [bits_of $c]]
    foreach corner $o(corners) {
        set cd [wl::corner $corner]
        set dir [file join $outdir $corner]
        file delete -force $dir
        file mkdir $dir
        # the sessions read a copy: a re-export during the run cannot mix two netlists
        file copy -force $nl [file join $dir netlist.spice]
        set base [dict merge $idx [dict create cell $cellname corner $corner netlist [file join $dir netlist.spice] \
            ports $ports bits $bits models [dict get $cd models] vdd [dict get $cd vdd] temp [dict get $cd temp] \
            shape $shape($corner)]]
        set keys {}
        foreach k $kinds {
            lassign $k name kind points
            set sd [file join $dir $name]
            set st [dict merge $base [dict create kind $kind points $points]]
            file mkdir $sd
            wl::writefile [file join $sd session.txt] $st
            lappend jobs [list $cellname.$corner.$name [timed $sd]]
            lappend keys $cellname.$corner.$name
        }
        lappend plan [list $cellname $corner $dir $nl $outdir $keys $c]
    }
}
set logs [file join $scratch logs]
file mkdir $logs
set codes [wl::parallel $jobs $logs]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

# ---- results ----
set failed 0
foreach p $plan {
    lassign $p cellname corner dir nl outdir keys c
    set lines {}
    set errors {}
    foreach k $keys {
        # each session's log beside its session file
        set log [file join $dir [lindex [split $k .] end] session.log]
        file copy -force [file join $logs $k.log] $log
        if {![file exists $log]} { lappend errors "session $k has no log $log"; continue }
        set txt [wl::readfile $log]
        if {[dict get $codes $k] != 0 || ![regexp -line {^RES done } $txt]} {
            lappend errors "session $k did not finish (exit [dict get $codes $k]; see $log)"
        }
        foreach l [split $txt \n] { if {[string match "RES *" $l]} { lappend lines $l } }
    }
    # CPU seconds per block (delay rows, constraints, the rest) from each session's time.txt
    set cpu [dict create delay 0 constraints 0 mpw 0 dcap 0 leak 0]
    set tw 0
    foreach k $keys {
        set name [lindex [split $k .] end]
        set tf [file join $dir $name time.txt]
        if {![file exists $tf]} continue
        lassign [lindex [split [string trim [wl::readfile $tf]] \n] end] w u sy
        if {![string is double -strict $u]} continue
        set blk [expr {[string match delay* $name] ? "delay" : ([string match *_* $name] ? "constraints" : $name)}]
        if {![dict exists $cpu $blk]} { dict set cpu $blk 0 }
        dict set cpu $blk [expr {[dict get $cpu $blk] + $u + $sy}]
        set tw [expr {max($tw, $w)}]
    }
    set total [tcl::mathop::+ {*}[dict values $cpu]]
    puts "char: $cellname/$corner: [llength $keys] sessions, the longest [format %.1f $tw] s wall; [format %.1f $total] s CPU\
        ([join [lmap {k v} $cpu {format "%s %.1f" $k $v}] {, }])"
    set r [results::json $c $corner $dir $nl $shape($corner) $lines $errors]
    lassign $r json nerr first
    set jf [file join $outdir $corner.json]
    wl::writefile $jf "$json\n"
    if {$nerr} {
        set failed 1
        puts "FAIL char $cellname/$corner: $nerr error(s), first: $first ($jf)"
    } else {
        puts "PASS char $cellname/$corner: $jf"
    }
}
puts "char: [llength $jobs] sessions in [format %.1f $wall] s"
exit $failed
