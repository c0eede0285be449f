# netcap_check.tcl --a X.spice --b Y.spice [--tol_pct 0.1]: every net's total capacitance (ground
# plus coupling, over all pieces of a split net; wl::net_caps) is the same in both netlists within
# tol_pct; a net present in one only fails too. (The recipe's two kinds carry the same capacitor
# cards, so they agree to the last digit; 0.1 % leaves room for the order of summation only.)
# Used on the recipe's two kinds of one layout (R+C and C-only carry the same capacitance, net by
# net) and on Magic's raw R+C netlist, which must fail (its double counting).
source [file join [file dirname [info script]] lib extraction.tcl]
package require cmdline
set usage "netcap_check.tcl --a X.spice --b Y.spice \[--tol_pct P\]"
if {[catch {array set A [cmdline::getoptions argv {
    {a.arg "" "netlist"} {b.arg "" "netlist"} {tol_pct.arg 0.1 "relative tolerance, %"}} $usage]} msg]} { wl::die $msg }
foreach k {a b} { if {![file exists $A($k)]} { wl::die "no netlist '$A($k)' ($usage)" } }
set ca [wl::net_caps $A(a)]
set cb [wl::net_caps $A(b)]
set bad {}
set worst ""; set wd -1
foreach n [lsort -dictionary [lsort -unique [concat [dict keys $ca] [dict keys $cb]]]] {
    if {![dict exists $ca $n] || ![dict exists $cb $n]} { lappend bad "$n in one netlist only"; continue }
    set x [dict get $ca $n]; set y [dict get $cb $n]
    set d [expr {abs($x - $y)}]
    if {$d > $wd} { set wd $d; set worst [format "%s %.5g / %.5g fF" $n $x $y] }
    if {$d > $A(tol_pct) / 100.0 * max(abs($x), abs($y))} {
        lappend bad [format "%s %.5g / %.5g fF (%+.3g %%)" $n $x $y [expr {$x == 0 ? 0 : 100 * ($y / $x - 1)}]]
    }
}
set ok [expr {![llength $bad]}]
wl::verdict netcap $ok [format "%d nets, tolerance %s %%; %s" [dict size $ca] $A(tol_pct) \
    [expr {$ok ? "largest difference: $worst" : "differ: [join $bad {; }]"}]]
exit [expr {$ok ? 0 : 1}]
