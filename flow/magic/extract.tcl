# The extraction of wordlatch, sourced inside batch Magic (the kit's rc file) by every flow script
# that needs a netlist with parasitics: flow/export.tcl for our cells, flow/extract.tcl for a cell
# read from a GDS (the kit register of the comparison). Magic writes two raw netlists; the tclsh
# side (flow/lib/extraction.tcl) finishes them into the recipe's views.
#
#   wl_extract <cell> <dir> c <tol>    capacitance only: every capacitor (cthresh 0), no resistance
#   wl_extract <cell> <dir> rc <tol>   extresist resistance networks (extresist tolerance <tol>);
#                                      its capacitors are Magic's and are replaced afterwards
# writes <dir>/<cell>.<kind>.spice (and, for rc, <dir>/<cell>.res.ext). The cell must be loaded
# (load, or gds read + load) beforehand. Run c first: both kinds share <dir>/<cell>.ext.
proc wl_extract {cell dir kind tolerance} {
    extract path $dir
    if {$kind eq "rc"} {
        extract do resistance
        extract all
        extresist tolerance $tolerance
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
    } elseif {$kind eq "c"} {
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist off
    } else {
        error "wl_extract: kind is c or rc, not '$kind'"
    }
    ext2spice -o [file join $dir $cell.$kind.spice]
}
