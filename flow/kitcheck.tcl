# Stops the build with `nokit` unless PDK_ROOT holds the ihp-sg13g2 kit of spec/kit.tcl (recognised
# by content: wl::kit) and the tools are on PATH.
source [file join [file dirname [info script]] lib wl.tcl]
set k [wl::kit]
foreach t {magic netgen ngspice klayout iverilog vvp openroad yosys} {
    if {[auto_execok $t] eq ""} { wl::die "missing tool: $t is not on PATH" }
}
source [file join $wl::root spec kit.tcl]
puts "kit: $k is $wl::kit_name [dict get $kit release] ([dict size [dict get $kit sha256]] files by sha256, spec/kit.tcl)"
