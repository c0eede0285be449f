# One ngspice process per characterisation session, driven through its pipe mode (-p): the
# session loads the circuit once and sends each trial's source waveforms (alter), transient and
# measurements; it reads the answers back and decides the next trial in Tcl.
namespace eval sp { variable ch ""; variable n 0 }

proc sp::start {deck} {
    variable ch
    set ch [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $ch -buffering line -translation lf
    sp::cmd "set noaskquit"
}

# send command lines, return the lines ngspice printed for them (prompts removed)
proc sp::cmd {text} {
    variable ch
    variable n
    set tag "SYNC-[incr n]"
    puts $ch $text
    puts $ch "echo $tag"
    set out {}
    while {1} {
        if {[gets $ch l] < 0} { error "ngspice ended while running: [string range $text 0 200]\n[join [lrange $out end-10 end] \n]" }
        regsub {^ngspice \d+ -> } $l {} l
        if {$l eq $tag} break
        lappend out $l
    }
    return $out
}

proc sp::stop {} {
    variable ch
    puts $ch quit
    catch {close $ch}
}

# alter a source's PWL list
proc sp::pwl {src pts} { sp::cmd "alter @$src\[pwl\] = \[ $pts \]" }
proc sp::set_cap {name c} { sp::cmd "alter $name = [format %.6g $c]" }

# One transient to tstop with the given maximum step (s); when ngspice aborts it ("Timestep too
# small" at a PWL breakpoint where two edges nearly meet) it is repeated with the maximum step
# 0.7 x and 0.5 x; still short, an error (the session's run fails, never a failing trial).
proc sp::tran {tstop tmax} {
    foreach k {1 0.7 0.5} {
        sp::cmd "destroy all"
        set step [format %.4g [expr {$k * $tmax}]]
        sp::cmd "tran $step [format %.12g $tstop] 0 $step"
        set l [sp::cmd "let tlast = time\[length(time) - 1\]\necho TLAST \$&tlast"]
        set tl [lindex [lsearch -inline -regexp $l {^TLAST }] 1]
        if {$tl ne "" && $tl >= $tstop - 1e-12} { return $k }
        puts "RETRY tran at $tl of $tstop, max step x $k"
    }
    error "transient aborted at $tl of $tstop even at half the maximum step"
}

# measurements {name spec ...} on the current plot; returns dict name -> value (-1: not found).
# The vectors are named m_<name>: a measurement named like a node (q0, ck) would replace that
# node's vector for every later measurement.
proc sp::meas {specs} {
    set lines {}
    foreach {name spec} $specs { lappend lines "meas tran m_$name $spec" }
    set out [sp::cmd [join $lines \n]]
    set r {}
    foreach {name spec} $specs {
        set v -1
        foreach l $out {
            if {[regexp "^m_[string tolower $name]\\s+=\\s+(\\S+)" [string tolower $l] -> x] && [string is double -strict $x]} { set v $x }
        }
        dict set r $name $v
    }
    return $r
}
