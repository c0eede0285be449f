# Reproducible build: a cell's views do not depend on the folder the checkout sits in, on the time
# or on the environment of the run. The sources of this checkout (git ls-files: tracked files and
# untracked ones git does not ignore) are copied to a second folder whose path differs from this
# one's in name and length (build/tests/repro/.../wordlatch-second-checkout); the first cell is
# exported there (flow/export.tcl, WL_BUILD inside the copy), later than make lib did it here and
# from another working folder and environment. Its GDS, LEF, LVS netlist, parasitic netlist (pex,
# the recipe) and the other kind (alt) must equal this checkout's build/ views byte for byte.
# (Magic numbers the pieces of split nets in an order that follows its memory layout, which moves
# with path and environment lengths: the finishing renames them, flow/lib/extraction.tcl.)
# Liberty: flow/liberty.tcl runs in the copy on a copy of this checkout's characterisation results
# (build/cells/<cell>/char/<corner>.json) and the copy's own LEF (the area), and each corner's
# Liberty must equal build/lib/<lib>.lib. The characterisation is not re-run: it is deterministic
# (seeded stimuli, fixed bisection steps, one ngspice thread) but costs about 10 CPU-minutes a
# corner, too much for a test; the text of the Liberty, where a path or a date could enter, is all
# written by liberty.tcl, which does run.
# No view of either folder may hold either checkout's path or build folder's path. The netlist md5
# the datasheet prints (build/datasheets/<cell>.md) equals the md5 of the copy's pex.
# Just past, on the test's own comparisons: a copy of the pex with one byte changed differs at that
# byte; a copy of the LEF with the checkout path in a comment is caught by the path check.
source [file join [file dirname [info script]] lib.tcl]
package require md5
set tclsh [info nameofexecutable]
set cell [lindex [wl::cells] 0]
set corners [dict get [wl::spec] characterised]

# -1 when the two files hold the same bytes, else the offset of the first byte that differs
proc first_diff {a b} {
    foreach f [list $a $b] v {x y} { set fh [open $f rb]; set $v [read $fh]; close $fh }
    if {$x eq $y} { return -1 }
    set n [expr {min([string length $x], [string length $y])}]
    for {set i 0} {$i < $n} {incr i} { if {[string index $x $i] ne [string index $y $i]} { return $i } }
    return $n
}
proc same {name a b} {
    foreach f [list $a $b] { if {![file exists $f]} { t::check $name 0 "no $f"; return } }
    set d [first_diff $a $b]
    t::check $name [expr {$d < 0}] [expr {$d < 0 ? "identical, [file size $a] bytes" : "[file tail $a] differs at byte $d ([file size $a] / [file size $b] bytes)"}]
}
# the first of paths found in the file's bytes, or ""
proc leak {f paths} {
    set fh [open $f rb]; set t [read $fh]; close $fh
    foreach p $paths { if {[string first $p $t] >= 0} { return $p } }
    return ""
}

# the second checkout
set base [t::casedir repro]
set copy [file join $base a-second-folder wordlatch-second-checkout]
set cbuild [file join $copy build]
file delete -force [file join $base a-second-folder]
if {[catch {exec git -C $wl::root ls-files -z --cached --others --exclude-standard} files]} {
    t::check "repro: sources listed" 0 "git ls-files in $wl::root: $files"
    exit 0
}
set n 0
foreach f [split [string trimright $files \0] \0] {
    set s [file join $wl::root $f]
    if {![file isfile $s]} continue
    file mkdir [file dirname [file join $copy $f]]
    file copy $s [file join $copy $f]
    incr n
}
t::check "repro: sources copied" [expr {$n > 0}] "$n files of $wl::root in $copy"

# export there, WL_BUILD inside the copy
set keep [expr {[info exists ::env(WL_BUILD)] ? $::env(WL_BUILD) : ""}]
set ::env(WL_BUILD) $cbuild
set t0 [clock milliseconds]
lassign [t::gate $tclsh [file join $copy flow export.tcl] $cell] code out
t::check "repro $cell: export in the second folder" [expr {$code == 0}] \
    "exit $code, [expr {[clock milliseconds] - $t0}] ms; [t::last $out]"

# the Liberty there, from this checkout's characterisation results
foreach c [wl::cells] {
    file mkdir [file join $cbuild cells $c char]
    foreach corner $corners {
        set j [file join [wl::view $c char] $corner.json]
        if {[file exists $j]} { file copy -force $j [file join $cbuild cells $c char] }
    }
    # cells not exported in the copy take this checkout's LEF (only the exported cell is compared)
    if {$c ne $cell && [file exists [wl::view $c lef]]} { file copy -force [wl::view $c lef] [file join $cbuild cells $c] }
}
lassign [t::gate $tclsh [file join $copy flow liberty.tcl] --corners $corners {*}[wl::cells]] code out
t::check "repro: liberty.tcl in the second folder" [expr {$code == 0}] "exit $code; [t::last $out]"
if {$keep eq ""} { unset ::env(WL_BUILD) } else { set ::env(WL_BUILD) $keep }

# byte for byte
set here_views {}; set there_views {}
foreach k {gds lef lvs pex alt} {
    set a [wl::view $cell $k]
    set b [file join $cbuild cells $cell [file tail $a]]
    same "repro $cell $k" $a $b
    lappend here_views $a; lappend there_views $b
}
foreach corner $corners {
    set lib [dict get [wl::corner $corner] lib].lib
    set a [file join $wl::build lib $lib]; set b [file join $cbuild lib $lib]
    same "repro Liberty $corner" $a $b
    lappend here_views $a; lappend there_views $b
}

# no path of either folder in any view (this checkout's datasheet and Verilog model too)
lappend here_views [file join $wl::build datasheets $cell.md] [file join $wl::build verilog wordlatch.v]
set paths [lsort -unique [list $wl::root $wl::build $copy $cbuild]]
set found {}; set nv 0
foreach f [concat $here_views $there_views] {
    if {![file exists $f]} continue
    incr nv
    set p [leak $f $paths]
    if {$p ne ""} { lappend found "[file tail $f] holds $p" }
}
t::check "repro: no checkout path in the views" [expr {$nv && ![llength $found]}] \
    "$nv views searched for [join $paths {, }]: [expr {[llength $found] ? [join $found {; }] : {none}}]"

# the datasheet's netlist checksum is the rebuilt netlist's
set ds [file join $wl::build datasheets $cell.md]
set pex2 [file join $cbuild cells $cell $cell.pex.spice]
if {![file exists $ds] || ![file exists $pex2]} {
    t::check "repro $cell: datasheet md5" 0 "no [expr {[file exists $ds] ? $pex2 : $ds}]"
} else {
    set m2 [string tolower [md5::md5 -hex -file $pex2]]
    set has [regexp {\(md5 ([0-9a-f]{32})\)} [wl::readfile $ds] -> m1]
    t::check "repro $cell: datasheet md5" [expr {$has && $m1 eq $m2}] \
        "datasheet [expr {$has ? $m1 : {(no md5)}}], rebuilt [file tail $pex2] $m2"
}

# just past: one byte changed; the checkout path in a comment
set d [t::casedir repro damaged]
set bad [file join $d $cell.pex.spice]
set fh [open $pex2 rb]; set t [read $fh]; close $fh
set at [expr {[string length $t] / 2}]
set ch [string index $t $at]
set t [string replace $t $at $at [expr {$ch eq "0" ? "1" : "0"}]]
set fh [open $bad wb]; puts -nonewline $fh $t; close $fh
set got [first_diff $pex2 $bad]
t::check "repro: one byte changed is caught" [expr {$got == $at}] "byte $at of [file tail $bad] changed; comparison: [expr {$got < 0 ? {identical} : "differs at byte $got"}]"
set badlef [file join $d $cell.lef]
wl::writefile $badlef "# from $wl::root/cells/$cell\n[wl::readfile [file join $cbuild cells $cell $cell.lef]]"
set p [leak $badlef $paths]
t::check "repro: checkout path in a view is caught" [expr {$p ne ""}] "[file tail $badlef] with a path comment: [expr {$p eq {} ? {not found} : "holds $p"}]"
exit 0
