# Sign-off timing of a routed block at each characterised corner of spec/corners.tcl: OpenRCX
# with the kit's rules of the corner, our Liberty and the kit's stdcell Liberty of the corner, the
# block's SDC (spec values and derates). A corner passes when setup and hold are met (WNS >= 0),
# no max transition / capacitance / fanout limit is broken and every driver has parasitics.
#   tclsh flow/block_sta.tcl ?options? design
# Writes <run>/used.json (what each corner really read, from the OpenROAD log: each file's full
# path and sha256) for spec_check; -plan writes <run>/plan.json (what each corner would read, the
# same way) and runs nothing.
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline
package require json::write

set options {
    {odb.arg     "" "routed database (default: the block's ORFS result 6_final.odb)"}
    {sdc.arg     "" "SDC (default block/<design>/constraint.sdc)"}
    {corners.arg "" "corners (default: the spec's characterised corners)"}
    {run.arg     "" "run folder (default build/block/<design>/sta)"}
    {kitonly       "bring-up only: a stand-in block of kit cells, no wordlatch Liberty"}
    {plan          "write plan.json with the files each corner would read, run nothing"}
}
set usage "?options? design"
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
if {[llength $argv] != 1} { wl::die [cmdline::usage $options $usage] }
set design [lindex $argv 0]
set kit [wl::kit]
set spec [wl::spec]

if {$opt(run) eq ""} { set opt(run) [wl::rundir block $design sta] }
file mkdir $opt(run)
set opt(run) [file normalize $opt(run)]
if {$opt(odb) eq ""} {
    set opt(odb) [file join $wl::build block $design work results ihp-sg13g2 $design base 6_final.odb]
}
if {$opt(sdc) eq ""} { set opt(sdc) [file join $wl::root block $design constraint.sdc] }
if {$opt(corners) eq ""} { set opt(corners) [dict get $spec characterised] }

# The files one corner reads, all named by the spec: corner -> Liberty names and RC rules.
proc corner_files {c} {
    global kit opt
    set cd [wl::corner $c]
    set libs [list [file join $kit libs.ref sg13g2_stdcell lib [dict get $cd kitlib].lib]]
    if {!$opt(kitonly)} {
        lappend libs [file join $wl::build lib [dict get $cd lib].lib]
    }
    set rcx [file join $kit libs.tech librelane openrcx [dict get $cd rcx]]
    return [dict create liberty $libs rcx $rcx sdc [file normalize $opt(sdc)]]
}

# The record names every file a corner read (SDC, OpenRCX rules, each Liberty) by its full path,
# links resolved, with the sha256 of its content; spec_check compares the contents, not the names.
# A file that does not exist gets an empty sum (spec_check fails it).
proc file_entry {f} {
    set p [wl::realpath $f]
    set sum [expr {[file isfile $p] ? [wl::sha256 $p] : ""}]
    return [json::write object path [json::write string $p] sha256 [json::write string $sum]]
}
proc write_record {file design corners} {
    set cj {}
    dict for {c d} $corners {
        lappend cj $c [json::write object \
            rcx [file_entry [dict get $d rcx]] \
            sdc [file_entry [dict get $d sdc]] \
            liberty [json::write array {*}[lmap l [dict get $d liberty] {file_entry $l}]]]
    }
    wl::writefile $file [json::write object design [json::write string $design] \
        corners [json::write object {*}$cj]]\n
}

set plan [dict create]
foreach c $opt(corners) { dict set plan $c [corner_files $c] }
if {$opt(plan)} {
    write_record [file join $opt(run) plan.json] $design $plan
    puts "plan: [file join $opt(run) plan.json]"
    exit 0
}

foreach f [list $opt(odb) $opt(sdc)] {
    if {![file exists $f]} { wl::die "block_sta: missing $f" }
}
dict for {c d} $plan {
    foreach f [list {*}[dict get $d liberty] [dict get $d rcx]] {
        if {![file exists $f]} { wl::die "block_sta: corner $c: missing $f" }
    }
}

set orscript [file join [file dirname [file normalize [info script]]] or block_corner.tcl]
set used [dict create]
set allok 1
foreach c $opt(corners) {
    set d [dict get $plan $c]
    set ::env(WL_ODB)  [file normalize $opt(odb)]
    set ::env(WL_LIBS) [dict get $d liberty]
    set ::env(WL_SDC)  [dict get $d sdc]
    set ::env(WL_RCX)  [dict get $d rcx]
    set ::env(WL_SPEF) [file join $opt(run) $design.$c.spef]
    set log [file join $opt(run) $design.$c.log]
    set t0 [clock milliseconds]
    set rc [wl::run $log openroad -no_init -exit $orscript]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]

    # what OpenROAD reported: WL lines and the annotation summary
    set r [dict create liberty {}]
    set unannotated 0
    foreach line [split [wl::readfile $log] \n] {
        if {[regexp {^WL liberty (\S+)} $line -> f]} {
            dict lappend r liberty $f
        } elseif {[regexp {^WL (\S+) (.*)$} $line -> k v]} {
            dict set r $k $v
        } elseif {[regexp {^Found (\d+) (partially )?unannotated drivers} $line -> n]} {
            incr unannotated $n
        }
    }
    set need {setup_wns setup_tns hold_wns hold_tns slew_violations cap_violations
              fanout_violations hold_buffers rcx sdc masters}
    set missing [lmap k $need {expr {[dict exists $r $k] ? [continue] : $k}}]
    if {$rc != 0 || [llength $missing]} {
        wl::verdict sta_$c 0 "openroad exit $rc, no result for {$missing}; see $log"
        set allok 0
        continue
    }
    dict set used $c [dict create liberty [dict get $r liberty] rcx [dict get $r rcx] sdc [dict get $r sdc]]
    set viol [expr {[dict get $r slew_violations] + [dict get $r cap_violations] + [dict get $r fanout_violations]}]
    set ok [expr {[dict get $r setup_wns] >= 0 && [dict get $r hold_wns] >= 0 && $viol == 0 && $unannotated == 0}]
    puts "  cells $c: [dict get $r masters]"
    set ns {{v} {format %.3f $v}}
    wl::verdict sta_$c $ok [format "setup WNS %s TNS %s ns, hold WNS %s TNS %s ns; %d slew/cap/fanout violations; %d unannotated drivers; %d hold buffers; rules %s (%.1f s)" \
        [apply $ns [dict get $r setup_wns]] [apply $ns [dict get $r setup_tns]] \
        [apply $ns [dict get $r hold_wns]] [apply $ns [dict get $r hold_tns]] \
        $viol $unannotated [dict get $r hold_buffers] [file tail [dict get $r rcx]] $secs]
    if {!$ok} { set allok 0 }
}
write_record [file join $opt(run) used.json] $design $used
exit [expr {$allok ? 0 : 1}]
