# Stops the build with `nokit` unless PDK_ROOT holds the ihp-sg13g2 kit and the tools are on PATH.
source [file join [file dirname [info script]] lib wl.tcl]
wl::kit
foreach t {magic netgen ngspice klayout iverilog vvp openroad yosys} {
    if {[auto_execok $t] eq ""} { wl::die "missing tool: $t is not on PATH" }
}
