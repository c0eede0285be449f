# The register -> mux -> register path of flow/repath.tcl timed by OpenSTA: R1 -> 4 x kit
# sg13g2_mux4_1 (A0; S0 S1 and A1-A3 held low by case analysis), the path mux's X -> R2 D, R2's Q
# -> 4 x mux4 A0; our Liberty of the corner for the register (the kit's for --kit), the kit's
# stdcell Liberty for the muxes. SDC: one ideal clock at the bench's period, the bench's measured
# CLK slews at the pins (set_clock_transition), zero skew, no uncertainty. The hold slack of R1 ->
# R2 must not be more optimistic than the simulated margin of repath.tcl at the same corner:
# PASS when slack <= margin + --tol_ps. Writes <run_dir>/repath_sta.json.
#   tclsh flow/repath_sta.tcl [--cell C | --kit] [--corner typ] [--margin_json F | --margin_ps M]
#         [--lib L] [--tol_ps 20] [--run_dir D]
# --margin_ps gives the simulated margin by hand (the period and slews still come from the json
# when it exists). Exit 0 pass, 1 fail (also: a Liberty missing), 2 usage/kit.
source [file join [file dirname [info script]] lib spicebench.tcl]
package require cmdline
package require json
package require json::write

set opts {
    {cell.arg wl_etl2_1 "register cell of the library"}
    {kit "the kit register sg13g2_dfrbpq_1 (the kit Liberty; RESET_B high)"}
    {corner.arg typ "typ, slow or fast"}
    {margin_json.arg "" "repath.json of the corner (default build/repath/<cell>/<corner>/repath.json)"}
    {margin_ps.arg "" "the simulated margin, ps, by hand (instead of the json's)"}
    {lib.arg "" "our Liberty (default build/lib/<spec lib of the corner>.lib)"}
    {tol_ps.arg 20 "how much more optimistic than the simulation STA may be, ps"}
    {period_ns.arg 4 "clock period when no json"}
    {clk_slew_ps.arg 97 "CLK slew at the pins when no json (both edges)"}
    {run_dir.arg "" "run folder (default build/repath/<cell>/<corner>/sta)"}
}
set usage "tclsh flow/repath_sta.tcl \[--cell C | --kit\] \[--corner typ\] \[--margin_json F | --margin_ps M\] \[options\]"
if {[catch {array set A [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
if {[llength $argv]} { wl::die "unexpected arguments: $argv\n$usage" }
foreach k {tol_ps period_ns clk_slew_ps} { if {![string is double -strict $A($k)]} { wl::die "--$k must be a number" } }
if {$A(margin_ps) ne "" && ![string is double -strict $A(margin_ps)]} { wl::die "--margin_ps must be a number" }
set kit [wl::kit]
set corner $A(corner)
set cd [wl::corner $corner]
set kitcell sg13g2_dfrbpq_1
if {$A(kit)} {
    set cellname $kitcell
    set pinmap {CLK CLK D D Q Q}
} else {
    set cellname $A(cell)
    set pinmap [sb::reg_pins $cellname]
}
set rd [expr {$A(run_dir) eq "" ? [wl::rundir repath $cellname $corner sta] : [file normalize $A(run_dir)]}]
file mkdir $rd
set name repath_sta
set who "$cellname $corner"

# --- the simulated margin, period and CLK slews (repath.json) ---
set jf [expr {$A(margin_json) eq "" ? [file join $wl::build repath $cellname $corner repath.json] : [file normalize $A(margin_json)]}]
set period $A(period_ns); set slew_r [expr {$A(clk_slew_ps) / 1000.0}]; set slew_f $slew_r
set margin $A(margin_ps)
if {[file exists $jf]} {
    set j [json::json2dict [wl::readfile $jf]]
    if {[dict get $j cell] ne $cellname || [dict get $j corner] ne $corner} {
        wl::die "$jf is of [dict get $j cell] [dict get $j corner], not $who"
    }
    set period [dict get $j period_ns]
    set slew_r [expr {[dict get $j context ck1r_ps] / 1000.0}]; set slew_f [expr {[dict get $j context ck1f_ps] / 1000.0}]
    if {$margin eq ""} {
        if {[dict get $j margin_bound] ne ""} {
            wl::verdict $name 0 "$who: the simulated margin is outside the search bounds ([dict get $j margin_bound] [dict get $j lo_ps]..[dict get $j hi_ps] ps, $jf): nothing to compare"
            exit 1
        }
        set margin [dict get $j margin_ps]
    }
} elseif {$margin eq ""} {
    wl::verdict $name 0 "$who: no simulated margin: no $jf (run flow/repath.tcl --margin --corner $corner) and no --margin_ps"
    exit 1
}

# --- Liberty files: a missing one is a FAIL that names it ---
set libs [list [file join $kit libs.ref sg13g2_stdcell lib [dict get $cd kitlib].lib]]
if {!$A(kit)} {
    lappend libs [expr {$A(lib) ne "" ? [file normalize $A(lib)] : [file join $wl::build lib [dict get $cd lib].lib]}]
}
foreach f $libs {
    if {![file exists $f]} {
        wl::verdict $name 0 "$who: no Liberty $f (corner $corner characterised: [expr {$corner in [dict get [wl::spec] characterised] ? "yes, run make lib" : "not yet, spec characterised = [dict get [wl::spec] characterised]"}])"
        exit 1
    }
}

# --- netlist, constraints, OpenSTA script ---
proc reg {inst ck d q} {
    global pinmap A
    set c [list "[dict get $pinmap CLK]" $ck "[dict get $pinmap D]" $d "[dict get $pinmap Q]" $q]
    if {$A(kit)} { lappend c RESET_B hi }
    return "  $::cellname $inst ([join [lmap {p n} $c {format .%s(%s) $p $n}] {, }]);"
}
proc mux {inst a0 x} { return "  sg13g2_mux4_1 $inst (.A0($a0), .A1(lo), .A2(lo), .A3(lo), .S0(lo), .S1(lo), .X($x));" }
set v [list "// repath: R1 -> mux4 (A0) -> R2, each Q loaded by four mux4 A0 inputs" \
    "module repath (clk, d, lo, hi);" "  input clk, d, lo, hi;" "  wire q1, d2, q2, x1, x2, x3, y0, y1, y2, y3;" \
    [reg r1 clk d q1] [mux m0 q1 d2] [mux m1 q1 x1] [mux m2 q1 x2] [mux m3 q1 x3] \
    [reg r2 clk d2 q2] [mux l0 q2 y0] [mux l1 q2 y1] [mux l2 q2 y2] [mux l3 q2 y3] "endmodule"]
wl::writefile [file join $rd repath.v] [join $v \n]\n
set sdc [list "# the bench of flow/repath.tcl: ideal clock, zero skew, CLK slews measured at the pins" \
    "create_clock -name clk -period $period \[get_ports clk\]" \
    [format "set_clock_transition -rise %.4f \[get_clocks clk\]" $slew_r] \
    [format "set_clock_transition -fall %.4f \[get_clocks clk\]" $slew_f] \
    "set_case_analysis 0 \[get_ports lo\]" "set_case_analysis 1 \[get_ports hi\]" \
    "set_input_delay 0 -clock clk \[get_ports d\]" [format "set_input_transition %.4f \[get_ports d\]" $slew_r]]
wl::writefile [file join $rd repath.sdc] [join $sdc \n]\n
set s [lmap f $libs {list read_liberty $f}]
lappend s "read_verilog repath.v" "link_design repath" "read_sdc repath.sdc" \
    "report_checks -path_delay min -from \[get_pins r1/[dict get $pinmap CLK]\] -to \[get_pins r2/[dict get $pinmap D]\] -fields {slew cap} -digits 4" \
    "foreach dir {rise fall} \{" \
    "  set pe \[find_timing_paths -path_delay min -from \[get_pins r1/[dict get $pinmap CLK]\] -\$\{dir\}_to \[get_pins r2/[dict get $pinmap D]\]\]" \
    "  if {\$pe eq \"\"} { puts \"WL \$dir none\"; continue }" \
    "  puts \"WL \$dir slack \[get_property \$pe slack\]\"" \
    "  foreach p \[get_property \$pe points\] { puts \"WL \$dir point \[get_full_name \[get_property \$p pin\]\] \[get_property \$p arrival\]\" }" \
    "\}"
wl::writefile [file join $rd repath_sta.tcl] [join $s \n]\n
set old [pwd]; cd $rd
set rc [wl::run [file join $rd sta.log] sta -no_init -no_splash -exit repath_sta.tcl]
cd $old

# --- read the WL lines: per data edge the slack, CLK->Q (r1/Q), mux delay (m0/A0 -> m0/X), arrival ---
set res {}
foreach l [split [wl::readfile [file join $rd sta.log]] \n] {
    if {[regexp {^WL (rise|fall) slack (\S+)$} $l -> dir x]} { dict set res $dir slack [expr {$x * 1000}] }
    if {[regexp {^WL (rise|fall) point (\S+) (\S+)$} $l -> dir pin x]} { dict set res $dir at,$pin [expr {$x * 1000}] }
}
foreach dir {rise fall} {
    if {$rc != 0 || ![dict exists $res $dir slack]} {
        wl::verdict $name 0 "$who: OpenSTA (exit $rc) gave no $dir hold path r1 -> r2; see [file join $rd sta.log]"
        exit 1
    }
    set r [dict get $res $dir]
    dict set res $dir clkq [dict get $r at,r1/[dict get $pinmap Q]]
    dict set res $dir mux [expr {[dict get $r at,m0/X] - [dict get $r at,m0/A0]}]
    dict set res $dir arrival [dict get $r at,r2/[dict get $pinmap D]]
    dict set res $dir hold [expr {[dict get $r at,r2/[dict get $pinmap D]] - [dict get $r slack]}]
}
set slack [expr {min([dict get $res rise slack], [dict get $res fall slack])}]
set ok [expr {$slack <= $margin + $A(tol_ps)}]
proc rel {f} { expr {[string first $wl::root/ $f] == 0 ? [string range $f [string length $wl::root/] end] : [file tail $f]} }
set edges [lmap dir {rise fall} {
    list $dir [json::write object {*}[concat {*}[lmap k {slack clkq mux arrival hold} {list ${k}_ps [dict get $res $dir $k]}]]]
}]
wl::writefile [file join $rd repath_sta.json] [json::write object cell [json::write string $cellname] \
    corner [json::write string $corner] liberty [json::write array {*}[lmap f $libs {json::write string [rel $f]}]] \
    period_ns $period clk_slew_rise_ps [expr {$slew_r * 1000}] clk_slew_fall_ps [expr {$slew_f * 1000}] \
    slack_ps $slack sim_margin_ps $margin tol_ps $A(tol_ps) pass [expr {$ok ? "true" : "false"}] \
    edges [json::write object {*}[concat {*}$edges]]]\n
wl::verdict $name $ok [format "%s: STA hold slack %+.1f ps (data rise %+.1f, fall %+.1f; CLK->Q %.1f/%.1f ps, mux %.1f/%.1f ps, hold %.1f/%.1f ps) %s simulated margin %+g ps + %g ps (STA %s by %.1f ps)" \
    $who $slack [dict get $res rise slack] [dict get $res fall slack] [dict get $res rise clkq] [dict get $res fall clkq] \
    [dict get $res rise mux] [dict get $res fall mux] [dict get $res rise hold] [dict get $res fall hold] \
    [expr {$ok ? "<=" : ">"}] $margin $A(tol_ps) [expr {$slack <= $margin ? "more pessimistic" : "more optimistic"}] [expr {abs($slack - $margin)}]]
exit [expr {$ok ? 0 : 1}]
