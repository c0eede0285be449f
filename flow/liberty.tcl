# Liberty per corner from the characterisation results: build/lib/<libname>.lib (names, units,
# thresholds and indices from spec/corners.tcl; cell area from the LEF SIZE; pins from cell.tcl).
#   tclsh flow/liberty.tcl [--corners "typ slow fast"] [--char dir] [--lef file] [--out dir] <cells>
# --char / --lef (one cell only) point at other results than build/cells/<cell>/ (tests, reviews).
package require cmdline
package require json
package require md5
source [file join [file dirname [info script]] lib wl.tcl]

set opts {
    {corners.arg "" "corners (default: the spec's characterised corners)"}
    {char.arg ""  "folder with <corner>.json (default build/cells/<cell>/char)"}
    {lef.arg  ""  "LEF giving the area (default build/cells/<cell>/<cell>.lef)"}
    {out.arg  ""  "output folder (default build/lib)"}
}
set usage "liberty.tcl \[options] cells..."
if {[catch {array set o [cmdline::getoptions argv $opts $usage]} msg]} { wl::die $msg }
if {$o(corners) eq ""} { set o(corners) [dict get [wl::spec] characterised] }
set cells $argv
if {![llength $cells]} { wl::die "usage: $usage" }
if {($o(char) ne "" || $o(lef) ne "") && [llength $cells] != 1} { wl::die "--char/--lef take one cell" }
set spec [wl::spec]
set L [dict get $spec liberty]
set limits [dict get $spec limits]
if {$o(out) eq ""} { set o(out) [file join $wl::build lib] }

proc f {x} { return [format %.6g $x] }
proc flist {l} { return "\"[join [lmap x $l {f $x}] {, }]\"" }
# a values(...) block: one quoted row per table row
proc values {rows ind} {
    set r [lmap row $rows {flist $row}]
    return "${ind}values ( \\\n$ind  [join $r ", \\\n$ind  "] );"
}

proc area_from_lef {lef cell} {
    if {![file exists $lef]} { wl::die "liberty: no LEF $lef (the area comes from its SIZE)" }
    set t [wl::readfile $lef]
    if {![regexp "MACRO\\s+$cell\\M.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $t -> w h]} {
        wl::die "liberty: no SIZE for MACRO $cell in $lef"
    }
    return [expr {$w * $h}]
}

# When-condition of a leakage state, over pins (Q stands for the stored state).
proc when {clk d q} {
    return "[expr {$clk ? "" : "!"}]CLK & [expr {$d ? "" : "!"}]D & [expr {$q ? "" : "!"}]Q"
}

proc cell_group {cellname r area} {
    global L limits
    set c [wl::cell $cellname]
    set ff [dict get $c ff]
    set ck [dict get $ff clocked_on]; set dn [dict get $ff next_state]
    set q ""
    dict for {p a} [dict get $c pins] { if {[dict exists $a function]} { set q $p } }
    set cap [dict get $r capacitance]
    set pw [dict get $r power]
    set t {}
    lappend t "  cell ($cellname) {"
    lappend t "    /* [dict get $c title] */"
    lappend t "    area : [f $area];"
    lappend t "    cell_leakage_power : [f [dict get $r leakage total_pw]];"
    foreach s [dict get $r leakage states] {
        lappend t "    leakage_power () {" \
                  "      when : \"[when [dict get $s clk] [dict get $s d] [dict get $s q]]\";" \
                  "      value : [f [dict get $s pw]];" "    }"
    }
    dict for {p a} [dict get $c pins] {
        if {[dict get $a use] in {power ground}} {
            lappend t "    pg_pin ($p) {" \
                "      pg_type : [expr {[dict get $a use] eq "power" ? "primary_power" : "primary_ground"}];" \
                "      voltage_name : $p;" "    }"
        }
    }
    lappend t "    ff ([dict get $ff state], [dict get $ff istate]) {" \
              "      clocked_on : \"$ck\";" "      next_state : \"$dn\";" "    }"
    # index of the pin-capacitance figures: the second delay index (0.0966 ns)
    set ci 1
    # clock pin: worst case over the stored state and the capturing edges (D != Q; the datasheet
    # gives each); D: worst case over CLK low / high and the stored state (flow/char/results.tcl)
    set ckr [tcl::mathfunc::max {*}[lmap k {ck_rise_q0 ck_rise_q1 ck_rise_capture0 ck_rise_capture1} {lindex [dict get $cap $k] $ci}]]
    set ckf [expr {max([lindex [dict get $cap ck_fall_q0] $ci], [lindex [dict get $cap ck_fall_q1] $ci])}]
    set dr [lindex [dict get $cap d_rise] $ci]; set df [lindex [dict get $cap d_fall] $ci]
    set i1 [dict get $L delay_index_1]
    lappend t "    pin ($ck) {" "      direction : input;" "      clock : true;" \
        "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
        "      capacitance : [f [expr {max($ckr, $ckf)}]];" \
        "      rise_capacitance : [f $ckr];" "      fall_capacitance : [f $ckf];" \
        "      max_transition : [f [dict get $limits max_transition]];" \
        "      internal_power () {" \
        "        rise_power (power_template_1d) {" [values [list [dict get $pw clk_rise]] "          "] "        }" \
        "        fall_power (power_template_1d) {" [values [list [dict get $pw clk_fall]] "          "] "        }" \
        "      }" \
        "      timing () {" "        related_pin : \"$ck\";" "        timing_type : min_pulse_width;" \
        "        rise_constraint (mpw_template) {" [values [list [dict get $r min_pulse_width high]] "          "] "        }" \
        "        fall_constraint (mpw_template) {" [values [list [dict get $r min_pulse_width low]] "          "] "        }" \
        "      }" "    }"
    set con [dict get $r constraint]
    lappend t "    pin ($dn) {" "      direction : input;" \
        "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
        "      capacitance : [f [expr {max($dr, $df)}]];" \
        "      rise_capacitance : [f $dr];" "      fall_capacitance : [f $df];" \
        "      max_transition : [f [dict get $limits max_transition]];" \
        "      internal_power () {" \
        "        rise_power (power_template_1d) {" [values [list [dict get $pw d_rise]] "          "] "        }" \
        "        fall_power (power_template_1d) {" [values [list [dict get $pw d_fall]] "          "] "        }" \
        "      }"
    foreach {type a b} {setup_rising setup_rise setup_fall hold_rising hold_rise hold_fall} {
        lappend t "      timing () {" "        related_pin : \"$ck\";" "        timing_type : $type;" \
            "        rise_constraint (constraint_template) {" [values [dict get $con $a] "          "] "        }" \
            "        fall_constraint (constraint_template) {" [values [dict get $con $b] "          "] "        }" \
            "      }"
    }
    lappend t "    }"
    set dl [dict get $r delay]
    lappend t "    pin ($q) {" "      direction : output;" "      function : \"[dict get $c pins $q function]\";" \
        "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
        "      max_capacitance : [f [dict get $limits max_capacitance]];" \
        "      timing () {" "        related_pin : \"$ck\";" "        timing_type : rising_edge;" \
        "        timing_sense : non_unate;"
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        lappend t "        $k (delay_template) {" [values [dict get $dl $k] "          "] "        }"
    }
    lappend t "      }" \
        "      internal_power () {" "        related_pin : \"$ck\";" \
        "        rise_power (power_template_2d) {" [values [dict get $pw clk_q_rise] "          "] "        }" \
        "        fall_power (power_template_2d) {" [values [dict get $pw clk_q_fall] "          "] "        }" \
        "      }" "    }"
    lappend t "  }"
    return [join $t \n]
}

foreach corner $o(corners) {
    set cd [wl::corner $corner]
    set libname [dict get $cd lib]
    # the characterisation results of every cell at this corner
    set results {}
    foreach cellname $cells {
        set cdir [expr {$o(char) ne "" ? $o(char) : [wl::view $cellname char]}]
        set jf [file join $cdir $corner.json]
        if {![file exists $jf]} { wl::die "liberty: no characterisation $jf (run flow/char/char.tcl)" }
        set r [json::json2dict [wl::readfile $jf]]
        if {[llength [dict get $r errors]]} { wl::die "liberty: $jf has errors: [lindex [dict get $r errors] 0]" }
        dict set r _file $jf
        dict set results $cellname $r
        # a characterisation of another netlist than the current one is stale: say so loudly
        set nl [dict get $r netlist]
        if {[file exists $nl] && [string tolower [md5::md5 -hex -file $nl]] ne [dict get $r netlist_md5]} {
            puts stderr "liberty: WARNING $jf was characterised on an earlier $nl (md5 differs): re-run flow/char/char.tcl"
        }
    }
    # the bench's CLK low time before every measured edge (for the header)
    set low [dict get [lindex [dict values $results] 0] bench clk_low_before_edges_ns]
    set opc [regsub {^wordlatch_} $libname ""]
    set vdd [dict get $cd vdd]; set temp [dict get $cd temp]
    set i1 [dict get $L delay_index_1]; set i2 [dict get $L delay_index_2]; set ci [dict get $L constraint_index]
    set cu [dict get $L capacitive_load_unit]
    set t {}
    lappend t "/* $libname: wordlatch cells characterised at [dict get $cd models], $vdd V, $temp C."
    lappend t "   Generated by flow/liberty.tcl from flow/char/char.tcl results -- do not edit."
    set b [dict get [lindex [dict values $results] 0] bench]
    set w [dict get $b driver_waveform]
    lappend t "   Bench: CLK and D edges have the shape of a kit [lindex [split [dict get $w driver] ,] 0] output (simulated at this"
    lappend t "   corner into [string trim [lindex [split [dict get $w driver] ,] 1]], normalised, [dict get $w points] points per edge) scaled in time"
    lappend t "   so that the 20-80 % transition equals the index (where no pin charge is measured, points"
    lappend t "   closer than [dict get $b min_point_spacing_ps] ps to the previous one are left out); delays at 50 %, transitions 20-80 %."
    lappend t "   Setup/hold and min pulse width at a Q load of [dict get $b constraint_load_pf] pF: Q correct, CLK->Q within"
    lappend t "   1.1 x its reference (the same load; setup: D 2 ns or more before the edge), so the"
    lappend t "   constraints depend on that load. Every measured edge follows $low ns or more of CLK low"
    lappend t "   (clock chain recovered); setup/hold test edges exactly $low ns."
    lappend t "   Internal energy excludes leakage, CL*VDD^2 on Q rise and the no-change clock edge (given"
    lappend t "   on the CLK pin: rise + fall = one idle clock period). Pin capacitance = charge from the"
    lappend t "   pin's driver / VDD, worst case: CLK over the stored state and capturing edges, D over"
    lappend t "   CLK low / high and the stored state. D internal energy: D rising with Q = 0 stored and D"
    lappend t "   falling with Q = 1 stored (the edges that change the next state), CLK low. */"
    lappend t "library ($libname) {"
    lappend t "  delay_model : table_lookup;"
    lappend t "  technology (cmos);"
    lappend t "  revision : 1.0;"
    lappend t "  time_unit : \"[dict get $L time_unit]\";"
    lappend t "  voltage_unit : \"[dict get $L voltage_unit]\";"
    lappend t "  current_unit : \"1uA\";"
    lappend t "  pulling_resistance_unit : \"1kohm\";"
    lappend t "  leakage_power_unit : \"[dict get $L leakage_power_unit]\";"
    lappend t "  capacitive_load_unit ([lindex $cu 0], [lindex $cu 1]);"
    foreach e {rise fall} {
        lappend t "  input_threshold_pct_$e : [dict get $L delay_threshold_pct];"
        lappend t "  output_threshold_pct_$e : [dict get $L delay_threshold_pct];"
        lappend t "  slew_lower_threshold_pct_$e : [dict get $L slew_lower_pct];"
        lappend t "  slew_upper_threshold_pct_$e : [dict get $L slew_upper_pct];"
    }
    lappend t "  slew_derate_from_library : 1;"
    lappend t "  nom_process : 1;" "  nom_voltage : [f $vdd];" "  nom_temperature : [f $temp];"
    lappend t "  default_operating_conditions : $opc;"
    lappend t "  operating_conditions ($opc) {" "    process : 1;" "    voltage : [f $vdd];" \
              "    temperature : [f $temp];" "  }"
    lappend t "  voltage_map (VDD, [f $vdd]);" "  voltage_map (VSS, 0);"
    lappend t "  default_max_transition : [f [dict get $limits max_transition]];"
    lappend t "  default_max_fanout : [dict get $limits max_fanout];"
    lappend t "  default_fanout_load : 1;"
    lappend t "  default_cell_leakage_power : 0;"
    lappend t "  default_inout_pin_cap : 0;" "  default_input_pin_cap : 0;" "  default_output_pin_cap : 0;"
    lappend t "  default_leakage_power_density : 0;"
    lappend t "  lu_table_template (delay_template) {" "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 ([flist $i1]);" "    index_2 ([flist $i2]);" "  }"
    lappend t "  lu_table_template (constraint_template) {" "    variable_1 : related_pin_transition;" \
        "    variable_2 : constrained_pin_transition;" "    index_1 ([flist $ci]);" "    index_2 ([flist $ci]);" "  }"
    lappend t "  lu_table_template (mpw_template) {" "    variable_1 : related_pin_transition;" \
        "    index_1 ([flist $ci]);" "  }"
    lappend t "  power_lut_template (power_template_2d) {" "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" "    index_1 ([flist $i1]);" "    index_2 ([flist $i2]);" "  }"
    lappend t "  power_lut_template (power_template_1d) {" "    variable_1 : input_transition_time;" \
        "    index_1 ([flist $i1]);" "  }"
    foreach cellname $cells {
        set r [dict get $results $cellname]
        set jf [dict get $r _file]
        if {[dict get $r index] ne [dict create delay_index_1 $i1 delay_index_2 $i2 constraint_index $ci]} {
            # compare numerically: JSON numbers may be written differently
            foreach k {delay_index_1 delay_index_2 constraint_index} v [list $i1 $i2 $ci] {
                foreach a [dict get $r index $k] b $v {
                    if {$a eq "" || $b eq "" || abs($a - $b) > 1e-9} { wl::die "liberty: $jf was characterised on other indices ($k)" }
                }
            }
        }
        set lef [expr {$o(lef) ne "" ? $o(lef) : [wl::view $cellname lef]}]
        lappend t [cell_group $cellname $r [area_from_lef $lef $cellname]]
    }
    lappend t "}"
    set out [file join $o(out) $libname.lib]
    wl::writefile $out "[join $t \n]\n"
    puts "liberty: wrote $out"
}
