# One characterisation session: tclsh flow/char/session.tcl <session file>
# The session file (written by flow/char/char.tcl) is a Tcl dict: cell, corner, netlist, ports,
# bits, models, vdd, temp, kind (shape delay setup_rise setup_fall hold_rise hold_fall mpw dcap
# leak), points (the runs of this session: {i j} index pairs), shape (the driver waveform, from
# the corner's shape session), d1 d2 ci (the Liberty indices in s and F). It writes its bench deck
# beside the session file, runs one ngspice (pipe mode, one thread) and prints `RES ...` lines.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib wl.tcl]
foreach f {stim spice shape bench search delay cons mpw static} { source [file join $here $f.tcl] }

set S [wl::readfile [lindex $argv 0]]
set dir [file dirname [file normalize [lindex $argv 0]]]
wl::spicedir $dir
cd $dir
set kind [dict get $S kind]
if {$kind eq "shape"} {
    sp::start [shape::deck $dir [dict get $S models] [dict get $S vdd] [dict get $S temp]]
    set sh [shape::measure [dict get $S vdd]]
    puts "SHAPE $sh"
    sp::stop
    puts "RES done 0 0 0"
    exit 0
}
dict set S ext [stim::extents [dict get $S shape]]
sp::start [bench::deck [file join $dir bench.sp] [dict get $S cell] [dict get $S netlist] [dict get $S ports] \
    [dict get $S bits] [dict get $S models] [dict get $S vdd] [dict get $S temp]]
switch -- $kind {
    delay  { foreach p [dict get $S points] { delay::run $S {*}$p } }
    setup_rise - setup_fall - hold_rise - hold_fall { cons::run $S $kind }
    mpw    { mpw::run $S }
    dcap   { static::dcap $S }
    leak   { static::leak $S }
    default { wl::die "session: unknown kind $kind" }
}
sp::stop
puts "RES done 0 0 0"
