# Damaged copies of a cell layout, for the DRC and LVS gate tests (t_10, t_11). Source after
# tests/lib.tcl.  cellcase::make <area> <case> <cell> copies cells/<cell>/<cell>.mag into
# build/tests/<area>/<case>/ and runs batch Magic on tests/cases/cell_damage.magic.tcl there: it loads
# the copy, applies the damage in tests/cases/<case>.tcl and writes, in that folder only,
# <cell>.gds, <cell>.lvs.spice and magic_drc.txt. Returns the folder; dies (exit 2) if Magic did not
# write them (e.g. a damage script that no longer finds the shape it is meant to damage).
namespace eval cellcase { variable here [file dirname [file normalize [info script]]] }

proc cellcase::make {area case cell} {
    variable here
    set dir [t::casedir $area $case]
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    file copy -force [file join [wl::celldir $cell] $cell.mag] $dir
    wl::writefile [file join $dir run.tcl] [join [list \
        [list set ::cell $cell] [list set ::dir $dir] [list set ::damage [file join $here $case.tcl]] \
        [list source [file join $here cell_damage.magic.tcl]]] \n]
    wl::magic $dir [file join $dir run.tcl] [file join $dir magic.log]
    foreach f [list $cell.gds $cell.lvs.spice magic_drc.txt] {
        if {![file exists [file join $dir $f]]} { wl::die "case $case: Magic wrote no $f (see $dir/magic.log)" }
    }
    return $dir
}

# Magic's own DRC count of a case (or of the real cell's export)
proc cellcase::magic_drc {file} {
    regexp {count (\d+)} [wl::readfile $file] -> n
    return $n
}
