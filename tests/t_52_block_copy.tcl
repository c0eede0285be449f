# Block copy test: block/sr8 copied to a fresh folder outside the checkout runs through ORFS
# synthesis and floorplan (which sources the copy's make_tracks.tcl) by flow/block.tcl -config,
# the checkout and the views coming by WL_ROOT / WL_BUILD, the template by WL_TEMPLATE. Then the
# cases that must stop with a clear message: the copy run by make without WL_ROOT (config.mk), and
# the copy's make_tracks.tcl without WL_TEMPLATE and with WL_TEMPLATE naming a missing file.
source [file join [file dirname [info script]] lib.tcl]
set tcl [info nameofexecutable]
set design sr8
set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set copy [file join $tmp wl_blockcopy_[pid]]
file delete -force $copy
file mkdir $copy
file copy [file join $wl::root block $design] $copy
set config [file join $copy $design config.mk]
set t0 [clock milliseconds]

# the copy through synthesis and floorplan
set run [t::casedir block_copy run]
file delete -force [file join $run work]
lassign [t::gate $tcl [file join $wl::root flow block.tcl] -config $config -run $run \
    -target floorplan $design] code out
set l [lsearch -inline -regexp [split $out \n] "^(PASS|FAIL) orfs_$design:"]
t::check block_copy_floorplan [expr {$code == 0 && [string match PASS* $l]}] \
    [format "exit %d (%.0f s); %s" $code [expr {([clock milliseconds] - $t0) / 1000.0}] \
        [expr {$l eq "" ? [t::last $out] : $l}]]
# the floorplan sourced the copy's make_tracks.tcl and its grids read back on the template
set flog [file join $run work logs ihp-sg13g2 $design base 2_1_floorplan.log]
set ftxt [expr {[file exists $flog] ? [wl::readfile $flog] : ""}]
set mt [file join $copy $design make_tracks.tcl]
t::check block_copy_make_tracks [expr {[string first "source $mt" $ftxt] >= 0 &&
    [regexp -all {make_tracks: Metal[23] first tracks} $ftxt] == 2}] \
    "the copy's make_tracks.tcl sourced and both pin grids checked in [file tail $flog]"

# the copy without WL_ROOT: config.mk stops before anything runs, naming what is missing
lassign [t::gate env -u WL_ROOT -u WL_BUILD make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=[file join [t::casedir block_copy noroot] work] floorplan] code out
t::check block_copy_no_wl_root [expr {$code != 0 && [string match "*WL_ROOT=* is not a wordlatch checkout*" $out]}] \
    "make exit $code; [t::last $out]"

# make_tracks.tcl of the copy without WL_TEMPLATE, and with a missing file: stops at its first lines
set script [file join [t::casedir block_copy notemplate] source.tcl]
wl::writefile $script "source [list $mt]\n"
foreach {case how} [list unset {-u WL_TEMPLATE} missing [list WL_TEMPLATE=[file join $copy template.tcl]]] {
    lassign [t::gate env {*}$how openroad -no_init -exit $script] code out
    t::check block_copy_template_$case \
        [expr {$code != 0 && [string match "*make_tracks: WL_TEMPLATE must name*" $out]}] \
        "openroad exit $code; [t::last $out]"
}
file delete -force $copy
exit 0
