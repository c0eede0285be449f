# LVS case (b): the only contact of a node removed. The four footer fingers' gates are one poly bar
# that reaches VG through a single poly contact (over the VG contact between MNF2 and MNF3); the
# cut goes (poly and Metal1 stay), so the footer's gates float.
expect pc 3.47 1.54 3.63 1.70
box values 3.47 1.54 3.63 1.70
erase pc
paint poly
paint metal1
