# Post-layout function test: a seeded random D sequence clocked into the cell at 250 MHz in ngspice
# (netlist given, e.g. the parasitic build/cells/<c>/<c>.pex.spice) and into the cell's Verilog
# model in Icarus; Q is sampled once per cycle just before the next rising edge and the two
# sequences are compared sample by sample. PASS needs at least 64 compared cycles and no mismatch.
# D holds each bit from 1 ns before to --trail (1.5 ns) after its rising edge and the complement
# otherwise (flow/lib/bench.tcl), so transparency after the capture window is caught as well.
#   tclsh flow/func.tcl --cell C --corner typ|slow --netlist N [--cycles 64] [--seed 1]
#         --run_dir D [--model V] [--expect-file F] [--step 10p] [--trail 1.5]
# --model: the Verilog model file to compare with (tests give the committed views/verilog/wordlatch.v);
# default build/verilog/wordlatch.v, or a behavioural stand-in from cell.tcl while that is not built.
# --expect-file replaces the Verilog model's sequence by a file of "cycle value" lines (the format
# of D/expect.txt that every run writes); tests use it to show one flipped sample is caught.
package require cmdline
source [file join [file dirname [info script]] lib wl.tcl]
source [file join [file dirname [info script]] lib bench.tcl]

set min_cycles 64
set opts {
    {cell.arg    ""   "cell name"}
    {corner.arg  typ  "corner from spec/corners.tcl"}
    {netlist.arg ""   "SPICE netlist holding .subckt <cell>"}
    {cycles.arg  64   "clock cycles to simulate and compare"}
    {seed.arg    1    "seed of the D sequence"}
    {run_dir.arg ""   "run folder"}
    {model.arg   ""   "Verilog model file (default build/verilog/wordlatch.v)"}
    {expect-file.arg "" "expected Q sequence instead of the Verilog model's"}
    {step.arg    10p  "ngspice maximum time step"}
    {trail.arg   1.5  "ns after each rising edge at which D takes the complement of the captured bit"}
}
if {[catch {array set a [cmdline::getoptions argv $opts "func.tcl options:"]} msg]} { wl::die $msg }
foreach k {cell netlist run_dir} { if {$a($k) eq ""} { wl::die "func.tcl: --$k is required" } }
if {![string is integer -strict $a(cycles)] || $a(cycles) < 1} { wl::die "func.tcl: bad --cycles" }
if {![file exists $a(netlist)]} { wl::die "func.tcl: no netlist $a(netlist)" }
# a model named on the command line must exist: no silent stand-in for the file under test
if {$a(model) ne "" && ![file exists $a(model)]} { wl::die "func.tcl: no Verilog model $a(model)" }
if {![string is double -strict $a(trail)] || $a(trail) <= 0 || $a(trail) >= $bench::period - $bench::d_lead} {
    wl::die "func.tcl: bad --trail"
}
set bench::d_trail $a(trail)
wl::kit
set cell [wl::cell $a(cell)]
set vdd [dict get [wl::corner $a(corner)] vdd]
set n $a(cycles)
set dir [file normalize $a(run_dir)]
file mkdir $dir
set bits [bench::bits $n $a(seed)]
wl::writefile [file join $dir stim.txt] [join $bits \n]\n

# --- ngspice: Q at the end of every cycle
set meas {}
for {set k 0} {$k < $n} {incr k} { lappend meas [list q_$k v(q) [bench::qsample $k]] }
set deck [bench::deck $a(cell) $a(corner) $a(netlist) $n $bits $meas]
set t0 [clock milliseconds]
set res [bench::simulate $dir $deck $a(step) [bench::tstop $n]]
set tspice [expr {([clock milliseconds] - $t0) / 1000.0}]
set got {}
set txt {}
for {set k 0} {$k < $n} {incr k} {
    if {![dict exists $res q_$k]} break
    set v [dict get $res q_$k]
    # a level between 20 % and 80 % of VDD is no logic value
    set b [expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "x")}]
    lappend got $b
    lappend txt "$k $b [format %.4f $v]"
}
wl::writefile [file join $dir spice.txt] [join $txt \n]\n

# --- expected sequence: the Verilog model in Icarus on the same stimulus, or a given file
proc fallback_model {cellname cell file} {
    # behavioural stand-in until build/verilog/wordlatch.v exists: Q takes next_state at the edge
    set ff [dict get $cell ff]
    set ins {}; set q ""
    dict for {p d} [dict get $cell pins] {
        switch -- [dict get $d direction] { input { lappend ins $p } output { set q $p } }
    }
    wl::writefile $file [join [list "`timescale 1ns/1ps" \
        "module $cellname ([join [concat $ins $q] {, }]);" \
        "  input [join $ins {, }];" "  output reg $q;" \
        "  always @(posedge [dict get $ff clocked_on]) $q <= [dict get $ff next_state];" \
        endmodule] \n]\n
}
proc model_sequence {dir cellname cell model n bits} {
    set per [expr {round($bench::period * 1000)}]
    set t0 [expr {round($bench::first_edge * 1000)}]
    set bef [expr {round($bench::before * 1000)}]
    # D events in ps, the same list the ngspice deck is built from
    set dev {}
    foreach e [bench::dwave $bits] {
        lassign $e t b
        lappend dev "    #([expr {round($t * 1000)}] - \$time) d = $b;"
    }
    set tb [list "`timescale 1ps/1ps" "module tb;" "  reg clk = 0, d; wire q; integer kc, j;" \
        "  $cellname dut (.CLK(clk), .D(d), .Q(q));" \
        "  initial begin" {*}$dev "  end" \
        "  initial for (kc = 0; kc < $n; kc = kc + 1) begin #($t0 + kc*$per - \$time) clk = 1; #([expr {$per / 2}]) clk = 0; end" \
        "  initial begin for (j = 0; j < $n; j = j + 1) begin #($t0 + (j+1)*$per - $bef - \$time) \$display(\"Q %0d %b\", j, q); end" \
        "    \$finish; end" endmodule]
    wl::writefile [file join $dir tb.v] [join $tb \n]\n
    # a model without its own timescale is in ns (the Liberty time unit)
    set src [file normalize $model]
    if {![regexp {`timescale} [wl::readfile $src]]} {
        wl::writefile [file join $dir model_ts.v] "`timescale 1ns/1ps\n`include \"$src\"\n"
        set src [file join $dir model_ts.v]
    }
    set old [pwd]; cd $dir
    set rc [wl::run iverilog.log iverilog -gspecify -o tb.vvp $src tb.v]
    if {$rc == 0} { set rc [wl::run vvp.log vvp -n tb.vvp] }
    cd $old
    if {$rc != 0} { wl::die "Icarus failed (exit $rc), see $dir/iverilog.log and vvp.log" }
    set seq {}
    foreach l [split [wl::readfile [file join $dir vvp.log]] \n] {
        if {[regexp {^Q (\d+) (\S+)$} $l -> k b]} { lappend seq [string tolower $b] }
    }
    return $seq
}
if {$a(expect-file) ne ""} {
    if {![file exists $a(expect-file)]} { wl::die "func.tcl: no expect file $a(expect-file)" }
    set ref "expect file [file tail $a(expect-file)]"
    set exp {}
    foreach l [split [wl::readfile $a(expect-file)] \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)} $l -> k b]} { lappend exp [string tolower $b] }
    }
} else {
    set model $a(model)
    if {$model eq ""} { set model [file join $wl::build verilog wordlatch.v] }
    if {[file exists $model]} {
        # named by its path in the checkout (views/... or build/...), else by its file name
        set m [file normalize $model]
        set ref "Verilog [expr {[string first $wl::root/ $m] == 0 ? [string range $m [string length $wl::root/] end] : [file tail $m]}]"
    } else {
        set model [file join $dir fallback_model.v]
        fallback_model $a(cell) $cell $model
        set ref "temporary behavioural model (no build/verilog/wordlatch.v)"
    }
    set exp [model_sequence $dir $a(cell) $cell $model $n $bits]
    set txt {}
    set k 0
    foreach b $exp { lappend txt "$k $b"; incr k }
    wl::writefile [file join $dir expect.txt] [join $txt \n]\n
}

# --- compare sample by sample; a missing sample on either side is a mismatch
set cmp [expr {min([llength $got], [llength $exp])}]
set bad {}
for {set k 0} {$k < $n} {incr k} {
    set g [lindex $got $k]; set e [lindex $exp $k]
    if {$g eq "" || $e eq "" || $g eq "x" || $e ni {0 1} || $g ne $e} {
        lappend bad "cycle $k: spice [expr {$g eq {} ? {none} : $g}] expected [expr {$e eq {} ? {none} : $e}]"
    }
}
set ones [llength [lsearch -all $bits 1]]
set detail [format "%s %s on %s: %d cycles compared (%d wanted, minimum %d), %d mismatches; seed %s (%d ones), %g MHz, D complemented %g ns after each edge, vs %s; ngspice %.1f s" \
    $a(cell) $a(corner) [file tail $a(netlist)] $cmp $n $min_cycles [llength $bad] $a(seed) $ones [expr {1000.0 / $bench::period}] $bench::d_trail $ref $tspice]
if {[llength $bad]} { append detail "; first: [join [lrange $bad 0 3] {; }]" }
set ok [expr {$cmp >= $min_cycles && ![llength $bad]}]
wl::verdict func $ok $detail
exit [expr {$ok ? 0 : 1}]
