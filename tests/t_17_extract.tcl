# The extraction recipe (flow/magic/extract.tcl, flow/lib/extraction.tcl) counts every capacitance
# once. On a two-piece wire whose capacitance is known (tests/cases/wire2.magic.tcl):
#   - the isolated wire W carries, to substrate, area x defaultareacap + perimeter x
#     defaultperimeter of metal1, read from the kit's Magic extract tech (nominal variant), and
#     A-B the recipe's share of the kit's metal1 sidewall coefficient (wl::extract_tech);
#   - Magic's own R+C netlist (extresist, ext2spice extresist on) carries each coupled net's
#     coupling capacitance twice, once between the nets and once to ground (the cause);
#   - the recipe's R+C netlist splits A into two pieces joined by a resistor and carries, net by
#     net, exactly the capacitance of the C-only netlist (the fix).
# Then every cell of the library and the kit register: R+C and C-only agree net by net, Magic's raw
# R+C does not. Just past the 0.1 % gate: two nets of a recipe netlist moved 0.15 % up or down
# fail, 0.09 % passes.
source [file join [file dirname [info script]] lib.tcl]
source [file join $wl::root flow lib extraction.tcl]
set tclsh [info nameofexecutable]
set check [list $tclsh [file join $wl::root flow netcap_check.tcl]]

# --- the two-piece wire ---
set dir [t::casedir extract wire2]
foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
wl::magic $dir [file join $wl::root tests cases wire2.magic.tcl] [file join $dir draw.log]
if {[catch {wl::extract_cell [list "load [file join $dir wire2]"] wire2 $dir} files]} {
    t::check wire2_extract 0 $files
    exit 0
}
lassign $files pex alt
set raw [file join $dir wire2.rc.spice]
set c [wl::net_caps $alt]; set r [wl::net_caps $raw]; set p [wl::net_caps $pex]

# by hand: W is 20 x 0.20 um of Metal1, nothing within the extraction halo
set tech [file join [wl::kit] libs.tech magic ihp-sg13g2-extract.tech]
set t [wl::readfile $tech]
set t [string range $t [string first "\nvariants ()\n" $t] end]
regexp {defaultareacap\s+allm1\s+metal1\s+([0-9.]+)} $t -> ca
regexp {defaultperimeter\s+allm1\s+metal1\s+([0-9.]+)} $t -> cp
set hand [expr {(20 * 0.2 * $ca + 2 * (20 + 0.2) * $cp) / 1000.0}]
set w [dict get $c W]
t::check wire2_known [expr {abs($w / $hand - 1) < 0.005}] \
    [format "W: %.4f fF extracted, %.4f fF by hand (%.3f aF/um2 x 4 um2 + %.3f aF/um x 40.4 um)" $w $hand $ca $cp]

# the A-B coupling by hand: sidewall_scale x coefficient x length / (spacing + offset) of the kit's
# defaultsidewall for metal1 (Magic's own edge and corner terms make up the last few %)
set cab 0
foreach l [split [wl::readfile $alt] \n] {
    if {[regexp {^C\S*\s+(A\s+B|B\s+A)\s+(\S+)} $l -> - v]} { set cab [expr {[wl::spice_value $v] * 1e15}] }
}
regexp {defaultsidewall\s+allm1\s+metal1\s+([0-9.]+)\s+(\S+)} $t -> cs off
set sc [dict get [wl::extraction] sidewall_scale]
set hab [expr {$sc * $cs * 20 / (0.3 + $off) / 1000.0}]
t::check wire2_coupling_known [expr {abs($cab / $hab - 1) < 0.05}] \
    [format "A-B: %.4f fF extracted, %.4f fF by hand (%s x %.3f aF/um x 20 um / (0.30 %+.3f um))" $cab $hab $sc $cs $off]

# Magic's raw R+C: the coupling A-B once more on each of A and B; W (no coupling) unchanged
foreach n {A B} {
    set extra [expr {[dict get $r $n] - [dict get $c $n]}]
    t::check wire2_magic_doubles_$n [expr {$cab > 1 && abs($extra / $cab - 1) < 0.01}] \
        [format "%s: Magic R+C %.4f fF, C-only %.4f fF: %.4f fF more, the A-B coupling is %.4f fF" \
             $n [dict get $r $n] [dict get $c $n] $extra $cab]
}
t::check wire2_magic_isolated [expr {abs([dict get $r W] - $w) < 1e-4}] \
    [format "W: Magic R+C %.4f fF, C-only %.4f fF (no coupling, nothing doubled)" [dict get $r W] $w]

# the recipe: A in two pieces joined by a resistor, the capacitance of the C-only netlist
set pieces [regexp -all -line {^R\S*\s+(A\s+A\.[tn]\d+|A\.[tn]\d+\s+A)\s} [wl::readfile $pex]]
t::check wire2_two_pieces [expr {$pieces >= 1}] "$pieces resistor(s) between A and its pieces in [file tail $pex]"
t::must_pass wire2_recipe_rc_equals_c {*}$check --a $pex --b $alt
t::must_fail wire2_magic_rc_caught {*}$check --a $raw --b $alt

# --- every cell, and the kit register, extracted the same way ---
set kitgds [file join [wl::kit] libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set kd [t::casedir extract sg13g2_dfrbpq_1]
if {[catch {wl::extract_gds $kitgds sg13g2_dfrbpq_1 $kd} kfiles]} {
    t::check kit_extract 0 $kfiles
    set kfiles {}
}
set sets {}
foreach cell [wl::cells] {
    lappend sets $cell [list [wl::view $cell pex] [wl::view $cell alt] [file join [file dirname [wl::view $cell pex]] $cell.rc.spice]]
}
if {[llength $kfiles]} { lappend sets sg13g2_dfrbpq_1 [list {*}$kfiles [file join $kd sg13g2_dfrbpq_1.rc.spice]] }
foreach {cell fs} $sets {
    lassign $fs pex alt raw
    t::must_pass ${cell}_rc_equals_c {*}$check --a $pex --b $alt
    t::must_fail ${cell}_magic_rc_caught {*}$check --a $raw --b $alt
}

# --- just past and just inside the 0.1 % gate: the largest capacitor between two signal nets of
# wl_etl2_1's recipe netlist changed so that its nets' totals move by a given fraction ---
set cell [lindex [wl::cells] 0]
set src [wl::view $cell pex]
set cd [t::casedir extract just]
proc moved {src dst frac} {
    set lines [split [wl::readfile $src] \n]
    set tot [wl::net_caps $src]
    set best -1; set bv 0
    foreach i [lsearch -all -regexp $lines {^C}] {
        lassign [lindex $lines $i] - a b v
        if {[regexp {^(VDD|VSS)} $a] || [regexp {^(VDD|VSS)} $b]} continue
        if {[wl::spice_value $v] > $bv} { set bv [wl::spice_value $v]; set best $i }
    }
    lassign [lindex $lines $best] n a b v
    set base [lmap x [list $a $b] {string trimright [regsub {\.[tn]\d+$} $x {}] #}]
    set ta [dict get $tot [lindex $base 0]]; set tb [dict get $tot [lindex $base 1]]
    # past: both nets move by at least |frac|; inside: neither moves by more than |frac|
    set ref [expr {abs($frac) > 0.001 ? max($ta, $tb) : min($ta, $tb)}]
    lset lines $best [format "%s %s %s %.8gf" $n $a $b [expr {$bv * 1e15 + $frac * $ref}]]
    wl::writefile $dst [join $lines \n]
}
foreach {tag frac must} {high 0.0015 fail low -0.0015 fail inside_high 0.0009 pass inside_low -0.0009 pass} {
    moved $src [file join $cd $tag.spice] $frac
    t::must_$must "${cell}_net_moved_[expr {$frac * 100}]%" {*}$check --a [file join $cd $tag.spice] --b [wl::view $cell alt]
}
exit 0
