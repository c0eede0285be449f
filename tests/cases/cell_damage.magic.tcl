# Batch Magic: load the copied layout $::dir/$::cell.mag, apply the damage script $::damage, write
# the damaged views into $::dir (see cell_cases.tcl). Damage scripts use `expect` so that a layout
# change that moves the shape they damage stops the case instead of silently testing nothing.
proc expect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set found [lindex [what -list] 0]
    select clear
    if {![llength $found]} {
        puts stderr "DAMAGE-NOT-APPLIED: no $layer in $x0 $y0 $x1 $y1 (found: $found)"
        quit -noprompt
    }
}
# the gap next to the shape being damaged is empty (the damage then makes exactly the intended fault)
proc expect_none {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set found [lindex [what -list] 0]
    select clear
    if {[llength $found]} {
        puts stderr "DAMAGE-NOT-APPLIED: $layer found in $x0 $y0 $x1 $y1, expected none"
        quit -noprompt
    }
}
# rename the label (and port) lying on $layer inside the box
proc relabel {layer x0 y0 x1 y1 name} {
    box values $x0 $y0 $x1 $y1
    select clear
    select area $layer
    if {![llength [lindex [what -list] 1]]} {
        puts stderr "DAMAGE-NOT-APPLIED: no label on $layer in $x0 $y0 $x1 $y1"
        quit -noprompt
    }
    setlabel text $name
    select clear
}
load $::dir/$::cell
select top cell
source $::damage
select top cell
drc style drc(full)
drc check
drc catchup
set fh [open $::dir/magic_drc.txt w]
puts $fh "count [drc list count total]"
foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes] $why" }
close $fh
gds nodatestamp yes
gds merge yes
gds write $::dir/$::cell.gds
extract path $::dir
extract all
ext2spice lvs
ext2spice -o $::dir/$::cell.lvs.spice
quit -noprompt
