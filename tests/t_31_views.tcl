# Committed Verilog and datasheets vs the regenerated ones (flow/viewcheck.tcl): the real views/
# pass; damaged copies of them, written into this test's case folders (never into views/), fail on
# the part that must catch them and on no other:
#  - a datasheet figure (typ CLK->Q rise, well above 50 ps) 1.1 % high / low fails, 0.9 % passes;
#    the same on a capacitance (fF: 1 % and no floor);
#  - the 0.5 ps floor where 1 % is below it: the smallest ps figure of the table (under 40 ps)
#    0.6 ps high / low fails, 0.4 ps passes; the constraint transition written in ns in the text
#    (0.0186 ns) 0.6 ps high / low fails, 0.4 ps passes (the unit is read);
#  - a changed word, the netlist md5 with one digit changed, a table row removed, a missing
#    datasheet: the text part; one byte of the picture changed: the picture part;
#  - the Verilog with its always blocks on negedge, and with one specify figure 0.1 ps off: the
#    Verilog must equal the regenerated one byte for byte.
source [file join [file dirname [info script]] lib.tcl]
set gate [list [info nameofexecutable] [file join $wl::root flow viewcheck.tcl]]
set views [file join $wl::root views]
set cell [lindex [wl::cells] 0]

t::must_pass views_real {*}$gate

# a copy of the committed Verilog and datasheets in the case folder <name>/views
proc copy_views {name} {
    global views
    set d [file join [t::casedir views $name] views]
    file delete -force $d
    foreach sub {verilog datasheets} { file mkdir $d; file copy [file join $views $sub] [file join $d $sub] }
    return $d
}
# the text with number k (0-based) of value column col (1 = first corner) of the table row
# headed `head` replaced by [cmd value]
proc set_fig {head col k cmd text} {
    set lines [split $text \n]
    set i [lsearch -glob $lines "| [string map {* \\* ? \\? [ \\[} $head] |*"]
    if {$i < 0} { error "no row '$head'" }
    set cells [split [lindex $lines $i] |]
    set c [lindex $cells $col+1]
    set idx [lindex [regexp -all -indices -inline {[0-9]+(?:\.[0-9]+)?} $c] $k]
    if {$idx eq ""} { error "no number $k in column $col of '$head'" }
    lset cells $col+1 [string replace $c {*}$idx [{*}$cmd [string range $c {*}$idx]]]
    lset lines $i [join $cells |]
    return [join $lines \n]
}
proc times {f fmt x} { format $fmt [expr {$x * $f}] }
proc plus {d fmt x} { format $fmt [expr {$x + $d}] }
# the smallest figure of the table rows in ps: {head col k value}
proc smallest_ps {text} {
    set best {}
    foreach l [split $text \n] {
        if {![regexp {^\| ([^|]*\(ps\)) \|} $l -> head]} continue
        set cells [lrange [split $l |] 2 end-1]
        for {set col 1} {$col <= [llength $cells]} {incr col} {
            set k 0
            foreach x [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} [lindex $cells $col-1]] {
                if {$best eq "" || $x < [lindex $best 3]} { set best [list $head $col $k $x] }
                incr k
            }
        }
    }
    return $best
}

set md [file join $views datasheets $cell.md]
set ds [wl::readfile $md]
lassign [smallest_ps $ds] sh scol sk sx
if {$sx eq "" || $sx >= 40} {
    t::check views_ps_floor_figure 0 "no ps figure under 40 ps in $cell.md (smallest: '$sx'): the floor cases need one"
    set sh "CLK->Q rise / fall (ps)"; set scol 1; set sk 0
}
set clkq "CLK->Q rise / fall (ps)"
set ccap "CLK capacitance, capturing edge Q rises / falls (fF)"
# the constraint transition written in ns in the text, 0.6 / 0.4 ps off
proc ns_off {d text} {
    regexp {transitions ([0-9.]+) ns} $text -> x
    return [regsub {transitions [0-9.]+ ns} $text "transitions [format %.4f [expr {$x + $d}]] ns"]
}
# one hex digit of the netlist md5 changed
proc md5_off {text} {
    regexp {md5 ([0-9a-f])} $text -> h
    return [regsub {md5 [0-9a-f]} $text "md5 [expr {$h eq "0" ? "1" : "0"}]"]
}
# the first CLK->Q delay of the Verilog's specify block 0.1 ps (its last digit) up
proc specify_off {text} {
    regexp {(\(posedge \w+ => \(\w+ \+: \w+\)\) = \()([0-9.]+)} $text -> head x
    return [string map [list "$head$x" "$head[format %.4f [expr {$x + 0.0001}]]"] $text]
}

proc word_off {text} { string map {"on the rising edge of" "on the falling edge of"} $text }
proc row_gone {text} { regsub -line {^\| Low-swing bound[^\n]*\n} $text "" }
proc byte_off {text} {
    string replace $text end-20 end-20 [format %c [expr {([scan [string index $text end-20] %c] + 1) % 256}]]
}
proc negedge {text} { regsub -all {always @\(posedge } $text {always @(negedge } }

# name, the part that must catch it (or pass), file (md png v) and the damage: a command taking
# the file's text as its last argument and returning the damaged text, or `missing` (file deleted)
set cases [list \
    ds_clkq_1p1_high  datasheet_figures md  [list set_fig $clkq 1 0 {times 1.011 %.3f}] \
    ds_clkq_1p1_low   datasheet_figures md  [list set_fig $clkq 1 0 {times 0.989 %.3f}] \
    ds_clkq_0p9_high  pass              md  [list set_fig $clkq 1 0 {times 1.009 %.3f}] \
    ds_clkq_0p9_low   pass              md  [list set_fig $clkq 1 0 {times 0.991 %.3f}] \
    ds_cap_1p1_high   datasheet_figures md  [list set_fig $ccap 1 0 {times 1.011 %.5f}] \
    ds_cap_1p1_low    datasheet_figures md  [list set_fig $ccap 1 0 {times 0.989 %.5f}] \
    ds_cap_0p9_high   pass              md  [list set_fig $ccap 1 0 {times 1.009 %.5f}] \
    ds_cap_0p9_low    pass              md  [list set_fig $ccap 1 0 {times 0.991 %.5f}] \
    ds_ps_0p6_high    datasheet_figures md  [list set_fig $sh $scol $sk {plus 0.6 %.1f}] \
    ds_ps_0p6_low     datasheet_figures md  [list set_fig $sh $scol $sk {plus -0.6 %.1f}] \
    ds_ps_0p4_high    pass              md  [list set_fig $sh $scol $sk {plus 0.4 %.1f}] \
    ds_ps_0p4_low     pass              md  [list set_fig $sh $scol $sk {plus -0.4 %.1f}] \
    ds_ns_0p6ps_high  datasheet_figures md  {ns_off 0.0006} \
    ds_ns_0p6ps_low   datasheet_figures md  {ns_off -0.0006} \
    ds_ns_0p4ps_high  pass              md  {ns_off 0.0004} \
    ds_ns_0p4ps_low   pass              md  {ns_off -0.0004} \
    ds_word           datasheet_text    md  word_off \
    ds_md5            datasheet_text    md  md5_off \
    ds_row_gone       datasheet_text    md  row_gone \
    ds_missing        datasheet_text    md  missing \
    png_byte          datasheet_picture png byte_off \
    v_negedge         verilog           v   negedge \
    v_specify_0p1ps   verilog           v   specify_off \
]

foreach {name expect kind script} $cases {
    set d [copy_views $name]
    set f [dict get [list md [file join $d datasheets $cell.md] png [file join $d datasheets $cell.png] \
        v [file join $d verilog wordlatch.v]] $kind]
    if {$script eq "missing"} {
        file delete $f
    } else {
        set binary [expr {$kind eq "png"}]
        set fh [open $f]; if {$binary} { fconfigure $fh -translation binary }; set t [read $fh]; close $fh
        set new [{*}$script $t]
        if {$new eq $t} { t::check views_$name 0 "the damage changed nothing in [file tail $f]"; continue }
        set fh [open $f w]; if {$binary} { fconfigure $fh -translation binary }; puts -nonewline $fh $new; close $fh
    }
    lassign [t::gate {*}$gate --views $d] code out
    set fails [lmap l [split $out \n] {expr {[regexp {^FAIL (view_\w+):} $l -> p] ? $p : [continue]}}]
    if {$expect eq "pass"} {
        t::check views_$name [expr {$code == 0}] "exit $code; [t::last $out]"
    } else {
        set why [expr {[regexp -line "^FAIL view_$expect: .*" $out l] ? $l : [t::last $out]}]
        t::check views_$name [expr {$code == 1 && $fails eq "view_$expect"}] \
            "exit $code, view_$expect alone expected to catch it, failed: [join $fails {, }]; $why"
    }
}
exit 0
