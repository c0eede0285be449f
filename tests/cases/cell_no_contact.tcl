# LVS case (b): the only contact of a node removed. The nine footer fingers' gates are one poly bar
# that reaches VG through a single poly contact (over the footer's middle VG contact, between MNF5
# and MNF6); the cut goes (poly and Metal1 stay), so the footer's gates float.
expect pc 2.805 1.54 2.965 1.70
box values 2.805 1.54 2.965 1.70
erase pc
paint poly
paint metal1
