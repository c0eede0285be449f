# nokit: the build and the tests stop with a message that says `nokit` when PDK_ROOT holds no kit,
# or a folder that is not the ihp-sg13g2 kit we know.
source [file join [file dirname [info script]] lib.tcl]
set empty [t::casedir nokit empty]
set fake  [t::casedir nokit fake]
# a fake kit: the folder exists but holds nothing of the kit
file mkdir [file join $fake ihp-sg13g2 libs.tech]
foreach {label root} [list "no kit" $empty "unknown kit" $fake "PDK_ROOT unset" ""] {
    foreach {what cmd} [list build [list make -C $wl::root kitcheck] tests [list tclsh [file join $wl::root tests run.tcl]]] {
        # the environment is changed for the child only (env(1)), never for this process
        set pre [expr {$root eq "" ? [list env -u PDK_ROOT] : [list env PDK_ROOT=$root]}]
        lassign [t::gate {*}$pre WL_TESTS=t_01_none {*}$cmd] code out
        t::check "nokit $what, $label" [expr {$code != 0 && [string match *nokit* $out]}] \
            "exit $code; [t::last $out]"
    }
}
# and the real kit is accepted
lassign [t::gate make -C $wl::root kitcheck] code out
t::check "kit accepted" [expr {$code == 0}] "exit $code; [t::last $out]"
