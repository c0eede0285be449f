# The tclsh side of the extraction recipe (the Magic side is flow/magic/extract.tcl): the Magic
# lines that extract a loaded cell in both kinds, and the finishing of the netlists Magic writes
# (deterministic order of R and C cards, a header naming the kind and the recipe, the file names
# of the views). Used by flow/export.tcl (our cells) and flow/extract.tcl (a cell from a GDS).
source [file join [file dirname [info script]] wl.tcl]
package require md5

# {recipe rc other c extresist_tolerance 10}
proc wl::extraction {} { return [dict get [wl::spec] extraction] }

# The recipe's identity: the Magic procs, the finishing here and the spec's options. Two
# netlists with the same header line were extracted by the same scripts with the same options.
proc wl::recipe_id {} {
    variable root
    set blob [wl::readfile [file join $root flow magic extract.tcl]]
    foreach p {extract_lines extract_tech extract_finish res_nodes canon_pieces rc_with_caps piece sort_rc} {
        append blob [info args wl::$p] [info body wl::$p]
    }
    append blob [wl::extraction]
    return [string range [string tolower [md5::md5 -hex $blob]] 0 11]
}

# Magic lines (after the cell is loaded) that write <dir>/<cell>.{c,rc}.spice
proc wl::extract_lines {cell dir} {
    variable root
    set tol [dict get [wl::extraction] extresist_tolerance]
    return [list "source [file join $root flow magic extract.tcl]" \
                "wl_extract $cell $dir c $tol" "wl_extract $cell $dir rc $tol"]
}

# The Magic technology the recipe extracts with: the kit's, every `defaultsidewall` coefficient
# (same-layer wire-to-wire coupling, aF/um at the spacing plus offset) scaled by the spec's
# sidewall_scale. Why 0.5: this machine's Magic (8.3.629) applies the full coefficient to each pair
# of facing edges; Magic from 8.3.679 on and klayout-pex's 2.5D engine apply half of it, and so
# does the analytic estimate (Sakurai-Tamaru: 1.08 fF for 10 um of Metal1 at 0.18 um, where the
# full coefficient gives 2.21 fF and half 1.17 fF). Everything else (area, perimeter, overlap
# capacitance) is the kit's file as installed. Written once per content under build/tech/.
proc wl::extract_tech {} {
    set src [file join [wl::kit] libs.tech magic]
    set scale [dict get [wl::extraction] sidewall_scale]
    set files [lsort [glob -directory $src ihp-sg13g2*.tech]]
    set key [string range [string tolower [md5::md5 -hex [join [lmap f $files {wl::readfile $f}]]$scale]] 0 11]
    set dir [wl::rundir tech $key]
    set tech [file join $dir ihp-sg13g2.tech]
    if {[file exists $tech]} { return $tech }
    foreach f $files {
        set t [wl::readfile $f]
        if {[file tail $f] eq "ihp-sg13g2-extract.tech"} {
            set n 0
            set t [join [lmap l [split $t \n] {
                if {[regexp {^(\s*defaultsidewall\s+\S+\s+\S+\s+)(\S+)(\s+\S+\s*)$} $l -> a c b]} {
                    set l $a[format %.6g [expr {$c * $scale}]]$b; incr n
                }
                set l
            }] \n]
            if {$n == 0} { error "extract tech: no defaultsidewall line in $f" }
        }
        wl::writefile [file join $dir [file tail $f]].tmp $t
        file rename -force [file join $dir [file tail $f]].tmp [file join $dir [file tail $f]]
    }
    return $tech
}

# After Magic: <dir>/<cell>.pex.spice (the recipe kind) and <dir>/<cell>.alt.spice (the other),
# each with the header line `* wordlatch extraction: <kind> recipe <id>`. Returns both paths.
#   c:  Magic's capacitance-only netlist as written.
#   rc: Magic's extresist netlist (devices on the pieces of split nets, their resistors) with its
#       capacitors replaced by those of the c netlist, each end on the piece of its net that Magic
#       gave the largest share. Magic's own capacitors there are wrong (tests/t_17_extract.tcl):
#       for a labelled net ext2spice keeps the .ext's substrate and coupling capacitors and adds
#       the rnode capacitance of .res.ext, which extresist made of the net's coupling capacitance
#       moved to substrate, so every coupling capacitance is counted twice; for an unlabelled net
#       extresist kills the node, its coupling capacitors and substrate capacitance go, and only
#       the coupling moved to substrate is left.
#   Both: pieces renamed by wl::canon_pieces, cards sorted by wl::sort_rc, so that the netlist does
#   not depend on where and how Magic ran.
proc wl::extract_finish {cell dir} {
    set e [wl::extraction]
    set c [split [wl::readfile [file join $dir $cell.c.spice]] \n]
    set rnodes [wl::res_nodes [file join $dir $cell.res.ext]]
    lassign [wl::canon_pieces [split [wl::readfile [file join $dir $cell.rc.spice]] \n] $rnodes] rcl map
    set share {}
    dict for {n v} $rnodes { dict set share [expr {[dict exists $map $n] ? [dict get $map $n] : $n}] [lindex $v 0] }
    set rc [wl::rc_with_caps $rcl $c $share]
    set out {}
    foreach {view kind} [list pex [dict get $e recipe] alt [dict get $e other]] {
        set lines [wl::sort_rc [expr {$kind eq "c" ? $c : $rc}]]
        set f [file join $dir $cell.$view.spice]
        wl::writefile $f [join [linsert $lines 0 [wl::extract_header $kind]] \n]
        lappend out $f
    }
    return $out
}

# The pieces of split nets in <cell>.res.ext: dict node -> {cap x y} (Magic's capacitance share of
# the piece and its position); empty when there is no .res.ext.
proc wl::res_nodes {resext} {
    set out {}
    if {[file exists $resext]} {
        foreach l [split [wl::readfile $resext] \n] {
            if {[regexp {^rnode\s+"([^"]+)"\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)} $l -> n cap x y]} {
                dict set out $n [list $cap $x $y]
            }
        }
    }
    return $out
}

# Magic numbers the pieces of a split net (NET.t0 ... device terminals, NET.n0 ... inner nodes) in
# an order that follows its own memory layout, so one .mag extracted from folders whose paths differ
# in length, or under another environment, gives the same network under other piece numbers (and
# with resistor terminals swapped). Rename every piece from what the network says about it: its
# .res.ext position and share, the device terminals on it (device by its line, terminal by its
# place), then, round by round, its resistors and its neighbours' names so far (colour refinement),
# until the classes stop splitting; the pieces of each net are numbered in the order of their final
# class. Returns {lines map}: the lines renamed, and dict old piece -> new piece.
proc wl::canon_pieces {lines rnodes} {
    set piece {^(.+)\.([tn])\d+$}
    set adj {}; set att {}; set k 0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        switch -regexp -- [lindex $w 0] {
            {^[Xx]} {
                set ns [lrange [lmap t [lrange $w 1 end] {expr {[string match *=* $t] ? [continue] : $t}}] 0 end-1]
                set i 0
                foreach n $ns { dict lappend att $n $k:[incr i] }
                incr k
            }
            {^[RrCc]} {
                lassign [lrange $w 1 3] a b v
                set e [string toupper [string index [lindex $w 0] 0]]$v
                dict lappend adj $a [list $b $e]
                dict lappend adj $b [list $a $e]
            }
        }
    }
    # initial colour: net, kind, position, share, device terminals; nodes that are no pieces are
    # their own colour (a name)
    set col {}
    foreach n [lsort -unique [concat [dict keys $adj] [dict keys $att]]] {
        if {![regexp $piece $n -> base kind]} continue
        set r [expr {[dict exists $rnodes $n] ? [dict get $rnodes $n] : {}}]
        set a [expr {[dict exists $att $n] ? [lsort [dict get $att $n]] : {}}]
        dict set col $n [list $base $kind $r $a]
    }
    set ncls 0
    while {1} {
        set sig {}
        dict for {n c} $col {
            set nb [lmap p [expr {[dict exists $adj $n] ? [dict get $adj $n] : {}}] {
                lassign $p m e
                list [expr {[dict exists $col $m] ? [dict get $col $m] : $m}] $e
            }]
            dict set sig $n [list $c [lsort $nb]]
        }
        # the new colour: the rank of the signature (short names, same order as the signatures)
        set u [lsort -unique [dict values $sig]]
        set rank {}; set i 0
        foreach s $u { dict set rank $s [incr i] }
        dict for {n s} $sig { dict set col $n [list [lindex [dict get $col $n] 0] [dict get $rank $s]] }
        if {[llength $u] <= $ncls} break
        set ncls [llength $u]
    }
    # number the pieces of each net and kind in class order
    set map {}; set group {}
    dict for {n c} $col {
        regexp $piece $n -> base kind
        dict lappend group $base.$kind [list [lindex $c 1] $n]
    }
    dict for {g members} $group {
        set i 0
        foreach m [lsort -integer -index 0 $members] { dict set map [lindex $m 1] $g$i; incr i }
    }
    set out [lmap l $lines {
        if {![regexp {^[XxRrCc]} $l]} { set l } else {
            join [lmap t [regexp -all -inline {\S+} $l] {expr {[dict exists $map $t] ? [dict get $map $t] : $t}}] " "
        }
    }]
    return [list $out $map]
}

# The rc netlist's lines without its C cards, with the c netlist's C cards mapped onto its nodes
# (share: Magic's capacitance share of each piece, wl::res_nodes).
proc wl::rc_with_caps {rc c share} {
    # the nodes of the rc netlist
    set nodes {}
    foreach l $rc {
        # every node an X, R or C card or the .subckt line names (a net may have capacitors only)
        if {[regexp -nocase {^([XRC]|\.subckt)} $l]} {
            foreach n [lrange $l 1 end] { if {![string match *=* $n]} { dict set nodes $n 1 } }
        }
    }
    set map {}
    set out {}
    foreach l $rc {
        if {[regexp {^[Cc]} $l]} continue
        if {[regexp -nocase {^\.ends} $l]} {
            foreach cl $c {
                if {![regexp {^[Cc](\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $cl -> id a b rest]} continue
                lappend out "C$id [wl::piece $a $nodes $share] [wl::piece $b $nodes $share] $rest"
            }
        }
        lappend out $l
    }
    return $out
}

# The node of the rc netlist that stands for net n of the c netlist: n itself when the rc netlist
# has it, else the piece of n (n without '#', then .tK / .nK) of the largest share.
proc wl::piece {n nodes share} {
    if {[dict exists $nodes $n] || $n eq "0"} { return $n }
    set base [string trimright $n #]
    set best ""; set bc -1
    foreach p [lsort -dictionary [dict keys $nodes]] {
        if {[string first $base. $p] != 0 || ![regexp {^[tn]\d+$} [string range $p [string length $base.] end]]} continue
        set v [expr {[dict exists $share $p] ? [dict get $share $p] : 0}]
        if {$v > $bc} { set best $p; set bc $v }
    }
    if {$best eq ""} { error "extraction: net $n of the c netlist has no node in the rc netlist" }
    return $best
}

proc wl::extract_header {kind} { return "* wordlatch extraction: $kind recipe [wl::recipe_id]" }

# {kind id} from a netlist's header line, or {} when it has none
proc wl::netlist_extraction {f} {
    set fh [open $f]; gets $fh l; close $fh
    if {[regexp {^\* wordlatch extraction: (\S+) recipe (\S+)$} $l -> kind id]} { return [list $kind $id] }
    return {}
}

# ext2spice lists coupling capacitors in hash order and writes a resistor's terminals either way
# round: put each card's terminals in order, sort the cards by them and renumber, so the parasitic
# netlist is the same on every run.
proc wl::sort_rc {lines} {
    foreach kind {C R} {
        set idx [lsearch -all -regexp $lines "^${kind}\\d+ "]
        if {![llength $idx]} continue
        set body [lmap i $idx {
            lassign [lindex $lines $i] name a b v
            if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
            list $a $b $v
        }]
        set k 0
        foreach i $idx e [lsort $body] { lset lines $i "$kind$k [join $e { }]"; incr k }
    }
    return $lines
}

# Net key: the KLayout reader upper-cases names and keeps kpex's escapes (\$12); compare on both,
# and without Magic's trailing '#' (see wl::net_base).
proc wl::net_key {n} { return [string trimright [string toupper [string map {\\ ""} $n]] #] }
# The base net of a recipe piece: NET.t0 -> NET; Magic's unlabelled a_1_2# splits into a_1_2.t0 ...
proc wl::net_base {n} { return [string trimright [lindex [split $n .] 0] #] }
# Nodes that are ground but no net of the cell (kpex merges its VSUBS into VSS; Magic's substrate
# is VSS in our cells): a capacitor to one of these counts for its other end only.
proc wl::is_gnd {n} { return [expr {[string toupper $n] in {0 GND VSUBS}}] }

# Per-net total capacitance of one netlist's subckt <cell> (any subckt when cell is empty): ground
# plus coupling, summed over the pieces of a split net (NET, NET.t0, NET.n1 ... are one net), a
# coupling capacitor counting for both its nets. Returns {tot bad self}: tot a dict key -> {name
# fF} of every net a card names, bad the R cards that join two different nets (they would break the
# grouping by base name), self the capacitance between pieces of one net (counted for none).
proc wl::net_totals {file cell} {
    set lines {}
    foreach l [split [wl::readfile $file] \n] {
        if {[string match +* $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set in 0; set tot {}; set bad {}; set self 0.0
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set c0 [string tolower [lindex $w 0]]
        if {$c0 eq ".subckt"} { set in [expr {$cell eq "" || [wl::net_key [lindex $w 1]] eq [wl::net_key $cell]}]; set pins [lrange $w 2 end]; continue }
        if {$c0 in {.ends .end}} { set in 0; continue }
        if {!$in || [string index $c0 0] eq "*"} continue
        set nodes {}
        switch -- [string index $c0 0] {
            c - r { set nodes [lrange $w 1 2] }
            x { set nodes [lrange $w 1 end-1]
                set nodes [lmap n $nodes {expr {[string first = $n] < 0 ? $n : [break]}}]
                set nodes [lrange $nodes 0 end-1] }
        }
        foreach n $nodes {
            if {[wl::is_gnd $n]} continue
            set kk [wl::net_key [wl::net_base $n]]
            if {![dict exists $tot $kk]} { dict set tot $kk [list [string map {\\ ""} [wl::net_base $n]] 0.0] }
        }
        if {[string index $c0 0] eq "r"} {
            lassign $nodes a b
            if {[wl::net_key [wl::net_base $a]] ne [wl::net_key [wl::net_base $b]]} { lappend bad "[lindex $w 0] joins $a and $b" }
        } elseif {[string index $c0 0] eq "c"} {
            lassign $nodes a b
            set v [expr {[wl::spice_value [lindex $w 3]] * 1e15}]
            set ka [expr {[wl::is_gnd $a] ? "" : [wl::net_key [wl::net_base $a]]}]
            set kb [expr {[wl::is_gnd $b] ? "" : [wl::net_key [wl::net_base $b]]}]
            if {$ka eq $kb} { set self [expr {$self + $v}]; continue }
            foreach kk [list $ka $kb] {
                if {$kk ne ""} { dict set tot $kk [list [lindex [dict get $tot $kk] 0] [expr {[lindex [dict get $tot $kk] 1] + $v}]] }
            }
        }
    }
    if {![info exists pins]} { wl::die "no subckt $cell in $file" }
    return [list $tot $bad $self]
}

# Total capacitance of each net of a netlist (fF): dict name -> fF (wl::net_totals).
proc wl::net_caps {netlist {cell ""}} {
    lassign [wl::net_totals $netlist $cell] tot
    set out {}
    dict for {k v} $tot { dict set out [lindex $v 0] [lindex $v 1] }
    return $out
}

# A SPICE number with its scale suffix, in SI units.
proc wl::spice_value {v} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[afpnumkgt])?$} $v -> x s] || ![string is double -strict $x]} {
        error "not a SPICE number: $v"
    }
    set m [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $s]]
    return [expr {$x * $m}]
}

# Extract a cell with the recipe: <dir>/<cell>.pex.spice and <dir>/<cell>.alt.spice, as
# flow/export.tcl makes them for our cells (Magic's raw <cell>.c.spice and <cell>.rc.spice stay
# beside them). load: Magic lines that load the cell (a .mag, or a GDS read).
proc wl::extract_cell {load cell dir} {
    set lines [list "tech load [wl::extract_tech] -noprompt" {*}$load "select top cell" \
        {*}[wl::extract_lines $cell $dir] "quit -noprompt"]
    wl::extract_run $cell $dir $lines
    return [wl::extract_finish $cell $dir]
}
proc wl::extract_gds {gds cell dir} {
    return [wl::extract_cell [list "gds read [file normalize $gds]" "load $cell"] $cell $dir]
}
# The kit register as KIT-NOTES measured it (the kit's Magic tech as installed, capacitance only):
# <dir>/<cell>.kittech.spice, only to show that the comparison bench reproduces KIT-NOTES.
proc wl::extract_gds_kittech {gds cell dir} {
    set tol [dict get [wl::extraction] extresist_tolerance]
    wl::extract_run $cell $dir [list "gds read [file normalize $gds]" "load $cell" "select top cell" \
        "source [file join $wl::root flow magic extract.tcl]" "wl_extract $cell $dir c $tol" "quit -noprompt"]
    set f [file join $dir $cell.kittech.spice]
    wl::writefile $f [join [linsert [wl::sort_rc [split [wl::readfile [file join $dir $cell.c.spice]] \n]] 0 \
        "* wordlatch extraction: c_kittech recipe [wl::recipe_id]"] \n]
    return $f
}
proc wl::extract_run {cell dir lines} {
    file mkdir $dir
    set sf [file join $dir extract.magic.tcl]
    wl::writefile $sf [join $lines \n]\n
    set log [file join $dir extract.log]
    set rc [wl::magic $dir $sf $log]
    if {$rc != 0} { error "Magic extraction of $cell failed (exit $rc): $log" }
}

# 1 when every netlist of files has the header of this recipe, all of one kind (kind, when not
# empty); why_var gets the reason either way.
proc wl::recipe_same {files kind why_var} {
    upvar $why_var why
    set seen {}
    foreach f $files {
        if {![file exists $f]} { set why "no netlist $f"; return 0 }
        set h [wl::netlist_extraction $f]
        if {![llength $h]} { set why "[file tail $f] has no extraction header (not extracted by the recipe)"; return 0 }
        lappend seen "[file tail $f]: [lindex $h 0] [lindex $h 1]"
        lappend kinds [lindex $h 0]; lappend ids [lindex $h 1]
    }
    set why [join $seen {; }]
    if {[llength [lsort -unique $kinds]] != 1} { append why " (kinds differ)"; return 0 }
    if {$kind ne "" && [lindex $kinds 0] ne $kind} { append why " (kind $kind expected)"; return 0 }
    if {[lsort -unique $ids] ne [list [wl::recipe_id]]} { append why " (recipe [wl::recipe_id] expected)"; return 0 }
    return 1
}
