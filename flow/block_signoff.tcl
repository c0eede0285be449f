# Physical sign-off of a routed block on the kit's KLayout decks:
#   DRC  run_drc.py --no_density on the flow's merged GDS: zero items in the report database;
#   LVS  run_lvs.py --run_mode=deep against write_cdl of the routed netlist (fillers included)
#        with the kit's stdcell CDL and our cells' hand-written CDL appended: "Netlists match."
#        and every port of the block present in the extracted netlist.
#   tclsh flow/block_signoff.tcl ?options? design
source [file join [file dirname [info script]] lib wl.tcl]
package require cmdline

set options {
    {odb.arg  "" "routed database (default: the block's ORFS result 6_final.odb)"}
    {gds.arg  "" "merged GDS (default: 6_final.gds beside the database)"}
    {run.arg  "" "run folder (default build/block/<design>/signoff)"}
    {cdl.arg  "" "routed netlist to compare (default: write_cdl of the database)"}
    {skip.arg "" "checks to leave out: drc and/or lvs (bring-up and test cases only)"}
}
set usage "?options? design"
if {[catch {array set opt [cmdline::getoptions argv $options $usage]} msg]} { wl::die $msg }
if {[llength $argv] != 1} { wl::die [cmdline::usage $options $usage] }
set design [lindex $argv 0]
set kit [wl::kit]
if {$opt(run) eq ""} { set opt(run) [wl::rundir block $design signoff] }
file mkdir $opt(run)
set run [file normalize $opt(run)]
if {$opt(odb) eq ""} {
    set opt(odb) [file join $wl::build block $design work results ihp-sg13g2 $design base 6_final.odb]
}
if {$opt(gds) eq ""} { set opt(gds) [file join [file dirname $opt(odb)] 6_final.gds] }
foreach f [list $opt(odb) $opt(gds)] {
    if {![file exists $f]} { wl::die "block_signoff: missing $f" }
}
set odb [file normalize $opt(odb)]
set gds [file normalize $opt(gds)]
set here [file dirname [file normalize [info script]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set ::env(PDK) ihp-sg13g2
set allok 1
proc secs {t0} { format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}] }

# --- LVS netlist: the routed netlist, then the definitions of every cell it uses
set kitcdl [file join $kit libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]
set ourcdl [lmap c [wl::cells] {file join [wl::celldir $c] $c.cdl}]
set ::env(WL_ODB) $odb
set ::env(WL_MASTERS) [list $kitcdl {*}$ourcdl]
set ::env(WL_CDL) [file join $run $design.routed.cdl]
if {$opt(cdl) ne ""} {
    if {![file exists $opt(cdl)]} { wl::die "block_signoff: missing $opt(cdl)" }
    file copy -force $opt(cdl) $::env(WL_CDL)
} elseif {[wl::run [file join $run write_cdl.log] openroad -no_init -exit [file join $here or block_cdl.tcl]] != 0
    || ![file exists $::env(WL_CDL)]} {
    wl::die "block_signoff: write_cdl failed, see [file join $run write_cdl.log]"
}
set routed [wl::readfile $::env(WL_CDL)]
if {![regexp -line "^\\.SUBCKT\\s+$design\\s+(.*)$" $routed -> ports]} {
    wl::die "block_signoff: no .SUBCKT $design in $::env(WL_CDL)"
}
set ports [string trim $ports]
set cdl [file join $run $design.cdl]
set txt "$routed\n[wl::readfile $kitcdl]\n"
foreach c [wl::cells] f $ourcdl {
    if {[regexp "\\m$c\\M" $routed]} { append txt "\n[wl::readfile $f]\n" }
}
wl::writefile $cdl $txt

# --- top-level pin labels where the LVS deck reads them (x/25); checked, copied from x/16 if needed
set lvsgds [file join $run $design.lvs.gds]
set rc [catch {exec -ignorestderr $python [file join $here block_gds_pins.py] --gds $gds \
    --out $lvsgds --top $design --ports $ports 2>@1} out]
puts [regsub {\n?child process exited abnormally$} $out ""]
if {$rc} { set allok 0 }

# --- DRC on the flow's GDS (2 threads)
if {"drc" ni $opt(skip)} {
    set d [file join $run drc]
    file delete -force $d
    set t0 [clock milliseconds]
    wl::run [file join $run drc.log] $python [file join $kit libs.tech klayout tech drc run_drc.py] \
        --path=$gds --topcell=$design --no_density --density_thr=2 --run_dir=$d
    set db [glob -nocomplain [file join $d *_full.lyrdb]]
    if {[llength $db] != 1} {
        wl::verdict drc_$design 0 "no report database in $d ([secs $t0] s)"
        set allok 0
    } else {
        set n [exec $python -c "import klayout.rdb as r, sys; d=r.ReportDatabase(''); d.load(sys.argv\[1\]); print(d.num_items())" [lindex $db 0]]
        set per {}
        if {$n > 0} {
            set per [exec $python -c "import klayout.rdb as r, sys, collections
d=r.ReportDatabase(''); d.load(sys.argv\[1\]); c=collections.Counter(d.category_by_id(i.category_id()).name() for i in d.each_item())
print(' '.join(f'{k}:{v}' for k,v in sorted(c.items())))" [lindex $db 0]]
        }
        if {![wl::verdict drc_$design [expr {$n == 0}] "$n items, run_drc.py --no_density on [file tail $gds] ([secs $t0] s) $per"]} {
            set allok 0
        }
    }
}

# --- LVS, deep (hierarchical) mode; run_lvs.py exits 0 on a mismatch: read its log
if {"lvs" ni $opt(skip)} {
    set d [file join $run lvs]
    file delete -force $d
    set t0 [clock milliseconds]
    wl::run [file join $run lvs.log] $python [file join $kit libs.tech klayout tech lvs run_lvs.py] \
        --layout=$lvsgds --netlist=$cdl --topcell=$design --run_mode=deep --run_dir=$d
    set match 0
    foreach f [glob -nocomplain [file join $d *.log]] {
        if {[string first "Congratulations! Netlists match." [wl::readfile $f]] >= 0} { set match 1 }
    }
    # a top pin without a label still matches: the extracted top circuit must carry every port
    set extracted ""
    foreach f [glob -nocomplain [file join $d *.cir]] {
        if {[regexp -nocase -line "^\\.SUBCKT\\s+$design\\s+(.*)$" [wl::readfile $f] -> p]} { set extracted $p }
    }
    set noport [lmap p $ports {expr {$p in $extracted ? [continue] : $p}}]
    set ok [expr {$match && $extracted ne "" && [llength $noport] == 0}]
    set detail [expr {$match ? "Netlists match" : "no match"}]
    if {[llength $noport]} { append detail "; ports missing from the layout: $noport" }
    if {![wl::verdict lvs_$design $ok "$detail, ports {$ports} ([secs $t0] s)"]} { set allok 0 }
}
exit [expr {$allok ? 0 : 1}]
