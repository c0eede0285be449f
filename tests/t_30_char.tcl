# Characterisation views: the Liberty of each characterised corner exists and passes flow/libsane.tcl
# (OpenSTA reads it without a warning; spec units, corner and indices; sane figures); damaged copies
# (a broken group, an index just off the spec's, a negative CLK->Q) must fail it; the Verilog
# compiles in Icarus, behaves as a register and carries the typ Liberty's CLK->Q in its specify block.
source [file join [file dirname [info script]] lib.tcl]
source [file join $wl::root flow lib libertyread.tcl]
set spec [wl::spec]
set sane [list [info nameofexecutable] [file join $wl::root flow libsane.tcl]]

# copy of a Liberty text with the first match of re replaced (the case fails if nothing matched)
proc damaged {src dst re sub} {
    set t [wl::readfile $src]
    if {![regsub $re $t $sub t]} { return "" }
    wl::writefile $dst $t
    return $dst
}

foreach corner [dict get $spec characterised] {
    set name [dict get [wl::corner $corner] lib]
    set lib [file join $wl::build lib $name.lib]
    t::check lib_exists_$corner [file exists $lib] $lib
    if {![file exists $lib]} continue
    t::must_pass libsane_$corner {*}$sane $lib
    set d [t::casedir char $corner]
    # a group with a syntax break (its closing brace removed) and one naming an undefined template
    foreach {case re sub} {
        broken_brace  {(cell_rise \(delay_template\) \{[^\}]*)\}} {\1}
        undef_template {cell_rise \(delay_template\)} {cell_rise (no_such_template)}
        unknown_group  {rise_transition \(delay_template\)} {rise_transitio (delay_template)}
    } {
        set f [damaged $lib [file join $d $case.lib] $re $sub]
        if {$f eq ""} { t::check libsane_${corner}_$case 0 "could not make the damaged copy"; continue }
        # caught (exit 1), and OpenSTA itself warned or failed on the copy
        lassign [t::gate {*}$sane $f] code out
        set sta [regexp -line {OpenSTA: (Warning|Error).*$} $out msg]
        t::check libsane_${corner}_$case [expr {$code == 1 && $sta}] "exit $code; [expr {$sta ? $msg : "no OpenSTA warning"}]"
    }
    # an index just off the spec's (0.1 % of 0.0966 ns) fails; the same numbers written with
    # trailing zeros (same values) pass
    set f [damaged $lib [file join $d index_off.lib] {0\.0966,} {0.0967,}]
    t::must_fail libsane_${corner}_index_0p1pct_high {*}$sane $f
    set f [damaged $lib [file join $d index_low.lib] {0\.0966,} {0.0965,}]
    t::must_fail libsane_${corner}_index_0p1pct_low {*}$sane $f
    set f [damaged $lib [file join $d index_same.lib] {0\.0966,} {0.096600,}]
    t::must_pass libsane_${corner}_index_same_value {*}$sane $f
    # a CLK->Q just below zero fails; the same table with its first entry at a small positive value passes
    set f [damaged $lib [file join $d clkq_negative.lib] {(cell_rise \(delay_template\) \{\s*values \( \\\s*")[^,]*,} {\1-0.001,}]
    t::must_fail libsane_${corner}_clkq_negative {*}$sane $f
    set f [damaged $lib [file join $d clkq_small.lib] {(cell_rise \(delay_template\) \{\s*values \( \\\s*")[^,]*,} {\1 0.001,}]
    t::must_pass libsane_${corner}_clkq_small_positive {*}$sane $f
}

# The Liberty carries the characterisation's worst cases: CLK rise_capacitance = the largest of the
# rising edges that keep Q (Q = 0, 1) and that capture (Q rises, falls); D rise / fall = the largest
# over CLK low / high and the stored state; the header names the driver-shaped stimulus. A copy
# whose CLK rise_capacitance is the idle (non-capturing) edge's must fail this check.
package require json
proc capcheck {lib jf} {
    set r [json::json2dict [wl::readfile $jf]]
    set cap [dict get $r capacitance]
    set cg [lib::group [lindex [lib::read $lib] 0] cell wl_etl2_1]
    set bad {}
    set want [tcl::mathfunc::max {*}[lmap k {ck_rise_q0 ck_rise_q1 ck_rise_capture0 ck_rise_capture1} {lindex [dict get $cap $k] 1}]]
    set got [lib::attr [lib::group $cg pin CLK] rise_capacitance]
    if {abs($got - $want) > 1e-6} { lappend bad "CLK rise_capacitance $got, worst case $want" }
    foreach e {rise fall} {
        set want [tcl::mathfunc::max {*}[lmap k {ck0_q0 ck0_q1 ck1_q0 ck1_q1} {lindex [dict get $cap d_${e}_$k] 1}]]
        set got [lib::attr [lib::group $cg pin D] ${e}_capacitance]
        if {abs($got - $want) > 1e-6} { lappend bad "D ${e}_capacitance $got, worst case $want" }
    }
    if {![string match "*Bench: CLK and D edges have the shape of a kit*" [wl::readfile $lib]]} { lappend bad "header does not name the driver-shaped stimulus" }
    return $bad
}
foreach corner [dict get $spec characterised] {
    set lib [file join $wl::build lib [dict get [wl::corner $corner] lib].lib]
    set jf [file join [wl::view wl_etl2_1 char] $corner.json]
    if {![file exists $lib] || ![file exists $jf]} continue
    set bad [capcheck $lib $jf]
    t::check worst_case_caps_$corner [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad "; "] : "CLK rise (idle and capturing edges), D rise/fall (CLK low/high, Q 0/1) are the worst cases"}]
    # damaged: CLK rise_capacitance replaced by the idle edge's (Q = 0) figure
    set r [json::json2dict [wl::readfile $jf]]
    set idle [lindex [dict get $r capacitance ck_rise_q0] 1]
    set t [wl::readfile $lib]
    set f [file join [t::casedir char $corner] clk_cap_idle.lib]
    if {[regsub {(pin \(CLK\) \{[^\}]*?rise_capacitance : )[^;]*;} $t "\\1[format %.6g $idle];" t]} {
        wl::writefile $f $t
        set bad [capcheck $f $jf]
        t::check worst_case_caps_${corner}_idle_clk_caught [expr {[llength $bad] > 0}] [expr {[llength $bad] ? [lindex $bad 0] : "not caught"}]
    } else {
        t::check worst_case_caps_${corner}_idle_clk_caught 0 "could not make the damaged copy"
    }
}

# Verilog: compiles in Icarus (with and without specify), a register on posedge CLK, X at start
set v [file join $wl::build verilog wordlatch.v]
t::check verilog_exists [file exists $v] $v
if {[file exists $v]} {
    set d [t::casedir char verilog]
    set tb [file join $d tb.v]
    wl::writefile $tb {`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0; wire q;
  wl_etl2_1 u (.CLK(clk), .D(d), .Q(q));
  integer bad = 0;
  initial begin
    #1 if (q !== 1'bx) bad = bad + 1;
    d = 1; #4 clk = 1; #2 if (q !== 1'b1) bad = bad + 1;
    clk = 0; #1 d = 0; #1 if (q !== 1'b1) bad = bad + 1;
    #3 clk = 1; #2 if (q !== 1'b0) bad = bad + 1;
    if (bad == 0) $display("TB-OK"); else $display("TB-BAD %0d", bad);
    $finish;
  end
endmodule
}
    foreach {tag flags} {plain {} specify {-gspecify}} {
        set out [file join $d tb_$tag.vvp]
        lassign [t::gate iverilog -g2012 {*}$flags -o $out $tb $v] code msg
        t::check verilog_icarus_$tag [expr {$code == 0}] "iverilog exit $code [string map {\n { }} [string range $msg 0 200]]"
        if {$code == 0} {
            lassign [t::gate vvp -n $out] code msg
            set ok [expr {$code == 0 && [string match *TB-OK* $msg]}]
            t::check verilog_register_$tag $ok [expr {$ok ? "X at start, takes D on posedge CLK only" : [string map {\n { }} $msg]}]
        }
    }
    # the specify CLK->Q equals the typ Liberty's value at index [1][1]
    set lib [file join $wl::build lib [dict get [wl::corner typ] lib].lib]
    if {[file exists $lib]} {
        set cg [lib::group [lindex [lib::read $lib] 0] cell wl_etl2_1]
        set tm [lib::timing $cg Q CLK rising_edge]
        set r [lib::cellvalue [lib::group $tm cell_rise] 1 1]
        set f [lib::cellvalue [lib::group $tm cell_fall] 1 1]
        set ok [regexp {\(posedge CLK => \(Q \+: D\)\) = \(([0-9.]+), ([0-9.]+)\);} [wl::readfile $v] -> vr vf]
        t::check verilog_specify_clkq [expr {$ok && abs($vr - $r) < 1e-4 && abs($vf - $f) < 1e-4}] \
            "specify ([expr {$ok ? "$vr, $vf" : "none"}]) vs typ Liberty ($r, $f) ns"
    }
}
exit 0
