# LVS case (b): the only contact of a node removed. MNF's gate reaches VG through one poly contact;
# the cut goes (poly and Metal1 stay), so the footer's gate floats.
expect pc 2.44 1.42 2.60 1.58
box values 2.44 1.42 2.60 1.58
erase pc
paint poly
paint metal1
