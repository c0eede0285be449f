# Property (W, L) cases for the LVS gates (tests/t_11_lvs_cell.tcl): one device's W or L changed in a
# copy of the hand-written CDL, and what each tool's report says about it.
#   netgen (kit setup ihp-sg13g2_setup.tcl, `tolerance {w 0.01} {l 0.01}` on the MOS devices) calls a
#   property error when |a - b| > tol * (a + b) / 2 (relative to the mean: with W = 0.74 drawn,
#   0.7474 passes and 0.74745 fails, 0.73266 passes and 0.73262 fails); it prints the failing
#   property as "w circuit1: .. circuit2: .. (delta=1.49%, cutoff=1%)".
#   The kit's KLayout deck sets no tolerance on MOS W and L (custom_devices.lvs sets them only for
#   inductors and diodes): one 5 nm step already fails; its cross-reference (<cell>.lvsdb, section
#   Z) marks the device pair with a status other than 1.
namespace eval lvsprop {}

# {model w l} of CDL device M<name> (W and L in um)
proc lvsprop::device {cdl name} {
    if {![regexp -line "^M$name\\s+(?:\\S+\\s+){4}(\\S+)\\s.*\\mW=(\\S+)u\\s.*\\mL=(\\S+)u" $cdl -> model w l]} {
        error "no device M$name with W= and L= in um in the CDL"
    }
    return [list $model $w $l]
}

# the CDL with device M<name>'s W or L (prop w|l) set to value (um); exactly one line must change
proc lvsprop::with {cdl name prop value} {
    set key [string toupper $prop]
    set n [regsub -line "^(M$name\\s.*\\m$key=)\\S+u" $cdl "\\1${value}u" out]
    if {$n != 1} { error "$n lines of M$name changed" }
    return $out
}

# the kit netgen setup's relative tolerance on property prop of device model dev
proc lvsprop::kit_tolerance {dev prop} {
    set txt [wl::readfile [file join [wl::kit] libs.tech netgen ihp-sg13g2_setup.tcl]]
    # dev is listed (lappend devices dev), then its loop sets `tolerance {w X} {l Y}`
    set i [string first "lappend devices $dev\n" $txt]
    if {$i < 0 || ![regexp -start $i {tolerance ((?:\{\w+ [0-9.]+\}\s*)+)} $txt -> tl]} {
        error "no tolerance for $dev in the kit netgen setup"
    }
    foreach p $tl { if {[lindex $p 0] eq $prop} { return [lindex $p 1] } }
    error "no $prop tolerance for $dev in the kit netgen setup"
}

# netgen's relative difference of two property values (to the mean of both)
proc lvsprop::netgen_delta {a b} { return [expr {abs($a - $b) / (($a + $b) / 2.0)}] }

# netgen's property errors in its report: a list of {device prop delta-% cutoff-%}, device as named
# on the CDL side (circuit 2)
proc lvsprop::netgen_errors {report} {
    set out {}
    set dev ?
    foreach l [split [wl::readfile $report] \n] {
        if {[regexp {^\S+ vs\. \S+:(\S+):$} $l -> d]} { set dev $d }
        if {[regexp {^\s*(\w+) circuit1: \S+\s+circuit2: \S+\s+\(delta=([0-9.eE+-]+)%, cutoff=([0-9.eE+-]+)%\)} \
                $l -> p delta cut]} {
            lappend out [list $dev $p $delta $cut]
        }
    }
    return $out
}

# the device pairs KLayout's cross-reference does not call a match: a list of
# {schematic-name status schematic-W layout-W schematic-L layout-L} (KLayout drops the M of M<name>)
proc lvsprop::klayout_flagged {lvsdb} {
    set txt [wl::readfile $lvsdb]
    # sections: J( layout netlist, H( schematic netlist, Z( cross-reference
    set j [string first "\nJ(" $txt]; set h [string first "\nH(" $txt]; set z [string first "\nZ(" $txt]
    if {$j < 0 || $h < 0 || $z < 0} { error "$lvsdb: no J, H or Z section" }
    set lay [lvsprop::lvsdb_devices [string range $txt $j $h]]
    set sch [lvsprop::lvsdb_devices [string range $txt $h $z]]
    set out {}
    foreach {- a b s} [regexp -all -inline {\n\s*D\((\S+) (\S+) (\S+)\)} [string range $txt $z end]] {
        if {$s eq "1"} continue
        set sd [expr {[dict exists $sch $b] ? [dict get $sch $b] : {name ? W ? L ?}}]
        set ld [expr {[dict exists $lay $a] ? [dict get $lay $a] : {name ? W ? L ?}}]
        lappend out [list [dict get $sd name] $s [dict get $sd W] [dict get $ld W] [dict get $sd L] [dict get $ld L]]
    }
    return $out
}
# id -> {name W L} of the devices in one netlist section of an lvsdb
proc lvsprop::lvsdb_devices {txt} {
    set out {}
    foreach {block id} [regexp -all -inline {\n\s*D\((\d+) [^\n]*(?:\n\s+[A-Z]\([^\n]*\))*} $txt] {
        set d {name ? W ? L ?}
        if {[regexp {\n\s+I\(([^)]*)\)} $block -> n]} { dict set d name $n }
        foreach p {W L} { if {[regexp "\\n\\s+E\\($p (\\S+)\\)" $block -> v]} { dict set d $p $v } }
        dict set out $id $d
    }
    return $out
}
