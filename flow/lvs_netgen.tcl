# lvs_netgen.tcl --cell C --cdl F --run_dir D (--layout extracted.spice | --gds F.gds)
# netgen with the kit setup (ihp-sg13g2_setup.tcl): the layout netlist (Magic ext2spice lvs, or
# extracted here by Magic from --gds) against the hand-written CDL. netgen exits 0 on any result,
# so the verdict is read from its report: "Final result: Circuits match ..." with no property errors,
# and from its JSON: equal device and net counts, no bad nets/elements, the same pins on both sides.
# Prints PASS/FAIL lvs-netgen <cell>; exit 0 match, 1 mismatch, 2 usage/kit error.
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json

set options {
    {cell.arg    ""  "top cell name"}
    {layout.arg  ""  "extracted layout netlist (SPICE, X lines)"}
    {gds.arg     ""  "GDS to extract with Magic instead of --layout"}
    {cdl.arg     ""  "reference CDL (M lines)"}
    {run_dir.arg ""  "run folder"}
}
set usage "lvs_netgen.tcl --cell C --cdl F --run_dir D (--layout N | --gds G)"
set argv [lmap a $argv {regsub {^--} $a -}]
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
foreach k {cell cdl run_dir} { if {$opt($k) eq ""} { wl::die "usage: $usage" } }
if {($opt(layout) eq "") == ($opt(gds) eq "")} { wl::die "usage: $usage (one of --layout, --gds)" }
set k [wl::kit]
set c $opt(cell)
set dir [file normalize $opt(run_dir)]
file mkdir $dir
set cdl [file normalize $opt(cdl)]
if {![file exists $cdl]} { wl::die "lvs-netgen: no CDL $cdl" }
set t0 [clock milliseconds]

# layout netlist: given, or extracted from the GDS by Magic in the run folder
if {$opt(gds) ne ""} {
    set gds [file normalize $opt(gds)]
    if {![file exists $gds]} { wl::die "lvs-netgen: no GDS $gds" }
    set layout [file join $dir $c.gds.spice]
    file delete $layout
    wl::writefile [file join $dir extract.tcl] [string map [list %G $gds %C $c %O $layout] {
gds read %G
load %C
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o %O
quit -noprompt
}]
    wl::magic $dir [file join $dir extract.tcl] [file join $dir extract.log]
    if {![file exists $layout]} { wl::die "lvs-netgen: Magic extracted nothing from $gds" }
} else {
    set layout [file normalize $opt(layout)]
    if {![file exists $layout]} { wl::die "lvs-netgen: no layout netlist $layout" }
}

# Magic writes the kit MOSFETs as subcircuit calls (X lines); the CDL has M lines: convert a copy
set ref {}
foreach l [split [wl::readfile $cdl] \n] {
    if {[regexp {^\s*[Mm](\S+)\s+(.*)$} $l -> name rest]} {
        set l "XM$name [regsub -all {\m([WwLl])=} $rest {\1=}]"
        set l [string map {W= w= L= l=} $l]
    }
    lappend ref $l
}
set refsp [file join $dir $c.ref.spice]
wl::writefile $refsp [join $ref \n]

set out [file join $dir $c.netgen.out]
file delete $out [file rootname $out].json
wl::run [file join $dir netgen.log] netgen -batch lvs "$layout $c" "$refsp $c" \
    $k/libs.tech/netgen/ihp-sg13g2_setup.tcl $out -json
if {![file exists $out] || ![file exists [file rootname $out].json]} {
    wl::die "lvs-netgen: netgen wrote no report (see [file join $dir netgen.log])"
}
set text [wl::readfile $out]
set top {}
foreach e [json::json2dict [wl::readfile [file rootname $out].json]] {
    if {[dict exists $e name] && [lindex [dict get $e name] 0] eq $c} { set top $e }
}
set why {}
if {![regexp {Final result: Circuits match (uniquely|correctly)\.} $text]} { lappend why "netgen: no match" }
if {[regexp {Property errors were found} $text]} { lappend why "property errors" }
if {$top eq ""} {
    lappend why "no comparison of $c in the JSON"
} else {
    lassign [dict get $top devices] d1 d2
    if {$d1 ne $d2} { lappend why "devices $d1 vs $d2" }
    lassign [dict get $top nets] n1 n2
    if {$n1 != $n2} { lappend why "nets $n1 vs $n2" }
    if {[llength [dict get $top badnets]]} { lappend why "[llength [dict get $top badnets]] bad nets" }
    if {[llength [dict get $top badelements]]} { lappend why "[llength [dict get $top badelements]] bad devices" }
    lassign [dict get $top pins] p1 p2
    if {[lsort $p1] ne [lsort $p2] || [string match *no*matching* "$p1 $p2"]} {
        lappend why "pins {$p1} vs {$p2}"
    }
}
set ok [expr {[llength $why] == 0}]
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {$ok} {
    set ndev 0; foreach pair $d1 { incr ndev [lindex $pair 1] }
    wl::verdict "lvs-netgen $c" 1 "match: $ndev devices, $n1 nets, pins [lsort $p1]; $secs s"
} else {
    wl::verdict "lvs-netgen $c" 0 "[join $why {; }]; see $out"
}
exit [expr {$ok ? 0 : 1}]
