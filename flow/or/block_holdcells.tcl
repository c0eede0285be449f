# OpenROAD: the cells the flow inserted on each register's D path. Run by flow/block_holdcells.tcl
# as   openroad -no_init -exit block_holdcells.tcl   with the inputs in the environment:
# WL_SYNTH the synthesized database (1_synth.odb), WL_ODB the final one (6_final.odb).
# A register is an instance of the synthesized netlist with a D pin. From its D pin the path is
# walked back, driver by driver, through cells that are not in the synthesized netlist (each with
# one signal input) to the first one that is, or to a block port. Prints `WL <key> ...` lines:
#   WL reg <register> <master> <source> <source kind: inst|port|none> {{<name> <master>} ...}
# the inserted cells listed from the source to D, and `WL inst_total <n>`, `WL hold_total <n>`.
foreach v {WL_SYNTH WL_ODB} {
    if {![info exists ::env($v)]} { puts "WL error missing $v"; exit 2 }
}
# the synthesized netlist's instances, from a second database beside the flow's
set sdb [odb::dbDatabase_create]
odb::read_db $sdb $::env(WL_SYNTH)
set synth [dict create]
foreach inst [[[$sdb getChip] getBlock] getInsts] {
    dict set synth [$inst getName] [[$inst getMaster] getName]
}
read_db $::env(WL_ODB)
set block [ord::get_db_block]

# the driver of a net: {inst <dbInst> <name>} or {port {} <name>} or {none {} {}}
proc driver {net} {
    foreach it [$net getITerms] {
        if {[$it getIoType] eq "OUTPUT"} {
            return [list inst [$it getInst] [[$it getInst] getName]]
        }
    }
    foreach bt [$net getBTerms] {
        if {[$bt getIoType] eq "INPUT"} { return [list port {} [$bt getName]] }
    }
    return {none {} {}}
}

set holds 0
foreach inst [$block getInsts] {
    if {[string match hold* [$inst getName]]} { incr holds }
}
foreach name [lsort -dictionary [dict keys $synth]] {
    set reg [$block findInst $name]
    # (a synthesized cell the flow removed, e.g. a buffer, is no register)
    if {$reg eq "NULL" || $reg eq ""} continue
    set d [$reg findITerm D]
    if {$d eq "NULL" || $d eq ""} continue
    set cells {}
    set net [$d getNet]
    set src {none {} {}}
    # walk back; a chain longer than the block's instance count would be a loop
    for {set n 0} {$n <= [llength [$block getInsts]]} {incr n} {
        if {$net eq "NULL" || $net eq ""} { set src {none {} {}}; break }
        set src [driver $net]
        lassign $src kind di dname
        if {$kind ne "inst" || [dict exists $synth $dname]} break
        set cells [linsert $cells 0 [list $dname [[$di getMaster] getName]]]
        set ins [lmap it [$di getITerms] {
            expr {[$it getIoType] eq "INPUT" && [$it getSigType] eq "SIGNAL" ? $it : [continue]}
        }]
        if {[llength $ins] != 1} { set src [list none {} $dname]; break }
        set net [[lindex $ins 0] getNet]
    }
    puts [list WL reg $name [[$reg getMaster] getName] [lindex $src 2] [lindex $src 0] $cells]
}
puts "WL inst_total [llength [$block getInsts]]"
puts "WL hold_total $holds"
