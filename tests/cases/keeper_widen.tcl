# Damaged copy of a cell's extracted netlist: the storage pair's keeper (cell.tcl key `keeper`,
# CDL device names) made wider, for the function test (t_20). Source after tests/lib.tcl and
# flow/lib/bench.tcl.
#   keeper::widen <cell> <netlist> <factor> <out>  -> number of devices widened
# A netlist device is a keeper device when its model, its gate net and its pair of channel nets
# (either order: extraction may swap drain and source) equal a keeper's in the CDL and its W is the
# keeper's W. Only W is scaled (ad/as/pd/ps kept): the damage is the drive strength. Dies (exit 2)
# when a keeper device is not found exactly once, so a layout change cannot make the case vacuous.
namespace eval keeper {}

proc keeper::widen {cell netlist factor out} {
    set def [wl::cell $cell]
    if {![dict exists $def keeper]} { wl::die "keeper: cell $cell has no keeper key in cell.tcl" }
    set cdl [bench::read_netlist [file join [wl::celldir $cell] $cell.cdl] $cell]
    set nl [bench::read_netlist $netlist $cell]
    set net [dict get $nl net]
    set hits {}
    foreach k [dict get $def keeper] {
        if {![dict exists $cdl devices $k]} { wl::die "keeper: no device $k in $cell.cdl" }
        set kd [dict get $cdl devices $k]
        regexp -nocase {\mW=([0-9.]+)u} [dict get $kd line] -> kw
        set ksd [lsort [list [dict get $kd d] [dict get $kd s]]]
        set found {}
        dict for {name d} [dict get $nl devices] {
            if {![string equal -nocase [dict get $d model] [dict get $kd model]]} continue
            if {![string equal -nocase [dict get $net [dict get $d g]] [dict get $kd g]]} continue
            set sd [lsort [lmap t {d s} {dict get $net [dict get $d $t]}]]
            if {[string toupper $sd] ne [string toupper $ksd]} continue
            if {![regexp -nocase {\mw=([0-9.]+)u} [dict get $d line] -> w] || abs($w - $kw) > 1e-6} continue
            lappend found $name
        }
        if {[llength $found] != 1} {
            wl::die "keeper: $k (W=${kw}u) matches [llength $found] devices of [file tail $netlist]: $found"
        }
        set d [dict get $nl devices [lindex $found 0]]
        dict set hits [dict get $d line] [regsub -nocase {\mw=([0-9.]+)u} [dict get $d line] \
            "w=[format %.4g [expr {$kw * $factor}]]u"]
    }
    return [bench::rewrite_lines $netlist $hits $out]
}
