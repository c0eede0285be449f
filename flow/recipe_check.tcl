# recipe_check.tcl [--kind K] <netlist>...: every netlist carries the header line of the
# extraction recipe (`* wordlatch extraction: <kind> recipe <id>`, flow/lib/extraction.tcl) with
# the same kind and the same recipe id, the id of the recipe as it stands, and the kind K when
# given. The comparison with the kit register runs it on both sides: they must have been
# extracted by one script with one set of options.
source [file join [file dirname [info script]] lib extraction.tcl]
package require cmdline
set usage "recipe_check.tcl \[--kind K\] <netlist>..."
if {[catch {array set A [cmdline::getoptions argv {{kind.arg "" "expected kind"}} $usage]} msg]} { wl::die $msg }
if {[llength $argv] < 1} { wl::die "usage: $usage" }
set ok [wl::recipe_same $argv $A(kind) why]
wl::verdict recipe $ok $why
exit [expr {$ok ? 0 : 1}]
