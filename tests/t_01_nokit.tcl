# nokit: the build and the tests stop with a message that says `nokit` unless PDK_ROOT holds the
# ihp-sg13g2 kit we know, recognised by content (spec/kit.tcl: release heading and sha256 of its
# key files): no kit, a folder of the kit's name holding nothing, PDK_ROOT unset, a stub with the
# right file names but empty files, the kit with one checksummed file changed by one byte (the
# Magic technology, the stdcell GDS), and a PDK_ROOT holding the kit under another name only
# (`nokit`). Just inside: the real kit, and its files linked from another folder (same content).
source [file join [file dirname [info script]] lib.tcl]
set real [wl::kit]
source [file join $wl::root spec kit.tcl]
set files [dict keys [dict get $kit sha256]]

# A kit folder <root>/<name> holding the spec's files: links to the real kit's files, or (how
# empty) empty files, except $damaged: a copy with one byte changed (its middle byte, one bit).
# The root is made afresh, so nothing is ever written through an old link into the real kit.
proc make_kit {root name how {damaged ""}} {
    global files real
    file delete -force $root
    foreach f $files {
        set p [file join $root $name $f]
        file mkdir [file dirname $p]
        if {$how eq "empty"} {
            close [open $p w]
        } elseif {$f eq $damaged} {
            set fh [open [file join $real $f] rb]; set data [read $fh]; close $fh
            set i [expr {[string length $data] / 2}]
            binary scan $data @${i}cu b
            set fh [open $p wb]
            puts -nonewline $fh [string replace $data $i $i [binary format cu [expr {$b ^ 1}]]]
            close $fh
        } else {
            file link -symbolic $p [file join $real $f]
        }
    }
    return $root
}
set base [t::casedir nokit]
set empty [file join $base empty]
file delete -force $empty; file mkdir $empty
set fake [file join $base fake]
file delete -force $fake; file mkdir [file join $fake ihp-sg13g2 libs.tech]
set tech libs.tech/magic/ihp-sg13g2.tech
set gds libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# label, PDK_ROOT ("" = unset), the pattern the message must match
set nokit [list \
    "no kit"                 $empty  "*nokit*holds no ihp-sg13g2*" \
    "unknown kit"            $fake   "*nokit*missing*" \
    "PDK_ROOT unset"         ""      "*nokit*PDK_ROOT is not set*" \
    "stub of empty files"    [make_kit [file join $base stub] ihp-sg13g2 empty] "*nokit*differs*" \
    "one byte of Magic tech" [make_kit [file join $base tech] ihp-sg13g2 link $tech] "*nokit*$tech differs*" \
    "one byte of stdcell GDS" [make_kit [file join $base gds] ihp-sg13g2 link $gds] "*nokit*$gds differs*" \
    "only a kit named nokit" [make_kit [file join $base other] nokit link] "*nokit*holds no ihp-sg13g2*nokit*" \
]
set good [list \
    "real kit"               [file dirname $real] \
    "kit linked from elsewhere" [make_kit [file join $base linked] ihp-sg13g2 link] \
]
# the build's kit check and the test runner (no test file), PDK_ROOT = root; {what code output seconds}
proc run_both {root} {
    set res {}
    foreach {what cmd} [list build [list make -C $::wl::root kitcheck] \
                             tests [list tclsh [file join $::wl::root tests run.tcl]]] {
        # the environment is changed for the child only (env(1)), never for this process
        set pre [expr {$root eq "" ? [list env -u PDK_ROOT] : [list env PDK_ROOT=$root]}]
        set t0 [clock milliseconds]
        lassign [t::gate {*}$pre WL_TESTS=t_01_none {*}$cmd] code out
        lappend res $what $code $out [expr {([clock milliseconds] - $t0) / 1000.0}]
    }
    return $res
}
foreach {label root pat} $nokit {
    foreach {what code out secs} [run_both $root] {
        set msg [lsearch -inline -glob [split $out \n] *nokit*]
        t::check "nokit $what, $label" [expr {$code != 0 && [string match $pat $msg]}] \
            [format "exit %d (%.1f s); %s" $code $secs [expr {$msg ne "" ? $msg : [t::last $out]}]]
    }
}
foreach {label root} $good {
    foreach {what code out secs} [run_both $root] {
        t::check "kit accepted, $what, $label" [expr {$code == 0 && ![regexp -line {^nokit:} $out]}] \
            [format "exit %d (%.1f s); %s" $code $secs [t::last $out]]
    }
}
exit 0
