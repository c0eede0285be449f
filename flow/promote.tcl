# The deliberate "accept the regenerated views" step: copies the generated Liberty, LEF, Verilog
# and datasheets from build/ over the committed copies in views/ (then review the diff and commit).
#   tclsh flow/promote.tcl
source [file join [file dirname [info script]] lib wl.tcl]

set views [file join $wl::root views]
set copies {}
foreach f [lsort [glob -nocomplain [file join $wl::build lib *.lib]]] { lappend copies $f lib }
foreach c [wl::cells] {
    set lef [wl::view $c lef]
    if {[file exists $lef]} { lappend copies $lef lef } else { wl::die "promote: no $lef (run make lib)" }
}
set v [file join $wl::build verilog wordlatch.v]
if {[file exists $v]} { lappend copies $v verilog } else { wl::die "promote: no $v (run make views)" }
foreach f [lsort [glob -nocomplain [file join $wl::build datasheets *.md] [file join $wl::build datasheets *.png]]] {
    lappend copies $f datasheets
}
if {![llength [lsearch -all -exact $copies lib]]} { wl::die "promote: no Liberty in [file join $wl::build lib] (run make views)" }
foreach {f sub} $copies {
    set d [file join $views $sub]
    file mkdir $d
    file copy -force $f [file join $d [file tail $f]]
    puts "promote: $f -> [file join views $sub [file tail $f]]"
}
