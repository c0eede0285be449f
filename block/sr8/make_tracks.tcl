# Routing tracks for the sr8 block (sourced by the ORFS floorplan step through MAKE_TRACKS).
# Our cells put signal pins on Metal2 at x = signal_track_offset + k*signal_track_pitch and the
# clock pin on Metal3 at y = clock_track_offset + k*clock_track_pitch, in cell coordinates
# (spec/template.tcl). Cells sit on sites of the rows, so the tracks must run on the same grid
# counted from the row origin. The platform's make_tracks.tcl swaps the Metal2/Metal3 pitches
# and counts from the die corner (KIT-NOTES); this file replaces it.
# The template comes by WL_TEMPLATE (config.mk exports it from WL_ROOT), not by this file's place,
# so a copy of the block folder runs as well.
set mt_tpl [expr {[info exists ::env(WL_TEMPLATE)] ? $::env(WL_TEMPLATE) : ""}]
if {$mt_tpl eq "" || ![file exists $mt_tpl]} {
    error "make_tracks: WL_TEMPLATE must name spec/template.tcl of a wordlatch checkout (config.mk exports it from WL_ROOT); got '$mt_tpl'"
}
source $mt_tpl

set mt_block [ord::get_db_block]
set mt_dbu [$mt_block getDbUnitsPerMicron]
set mt_die [$mt_block getDieArea]
# the row origin: lower-left corner of the lowest, leftmost row
set mt_x0 ""; set mt_y0 ""
foreach row [$mt_block getRows] {
    set o [$row getOrigin]
    if {$mt_x0 eq "" || [lindex $o 0] < $mt_x0} { set mt_x0 [lindex $o 0] }
    if {$mt_y0 eq "" || [lindex $o 1] < $mt_y0} { set mt_y0 [lindex $o 1] }
}
set mt_site [expr {round([dict get $template site_width] * $mt_dbu)}]
set mt_rowh [expr {round([dict get $template height] * $mt_dbu)}]
set mt_xp [expr {round([dict get $template signal_track_pitch] * $mt_dbu)}]
set mt_xo [expr {round([dict get $template signal_track_offset] * $mt_dbu)}]
set mt_yp [expr {round([dict get $template clock_track_pitch] * $mt_dbu)}]
set mt_yo [expr {round([dict get $template clock_track_offset] * $mt_dbu)}]
if {$mt_rowh % $mt_yp != 0} {
    error "make_tracks: row height $mt_rowh is not a multiple of the Metal3 pitch $mt_yp"
}
# make_tracks counts offsets from the die corner: first track at or above the die edge
set mt_ox [expr {($mt_x0 + $mt_xo - [$mt_die xMin]) % $mt_xp}]
set mt_oy [expr {($mt_y0 + $mt_yo - [$mt_die yMin]) % $mt_yp}]
set mt_um {{v} {expr {double($v) / $::mt_dbu}}}

# Metal1..Metal5 on one grid: vertical lines on the signal-pin grid, horizontal on the clock grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset [apply $mt_um $mt_ox] -x_pitch [apply $mt_um $mt_xp] \
        -y_offset [apply $mt_um $mt_oy] -y_pitch [apply $mt_um $mt_yp]
}
# power only (PDN rings and straps): the platform's values
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# Read the grids back: every row must start on a site and the tracks must hit the pin lines.
foreach row [$mt_block getRows] {
    lassign [$row getOrigin] rx ry
    if {($rx - $mt_x0) % $mt_site || ($ry - $mt_y0) % $mt_rowh} {
        error "make_tracks: row [$row getName] at $rx $ry is off the site/row grid"
    }
}
foreach layer {Metal2 Metal3} {
    set tg [$mt_block findTrackGrid [[ord::get_db_tech] findLayer $layer]]
    set gx [lindex [$tg getGridX] 0]
    set gy [lindex [$tg getGridY] 0]
    if {($gx - $mt_x0 - $mt_xo) % $mt_xp || ($gy - $mt_y0 - $mt_yo) % $mt_yp} {
        error "make_tracks: $layer tracks at $gx $gy miss the template grid"
    }
    puts "make_tracks: $layer first tracks x [apply $mt_um $gx] y [apply $mt_um $gy] (row origin [apply $mt_um $mt_x0] [apply $mt_um $mt_y0])"
}
