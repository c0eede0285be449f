# OpenROAD: the routed block as a CDL netlist for LVS, fillers and decaps included (they hold
# devices and sit in the GDS). Run by flow/block_signoff.tcl with WL_ODB (routed database),
# WL_MASTERS (CDL files defining the cells' pin order) and WL_CDL (output) in the environment.
read_db $::env(WL_ODB)
write_cdl -include_fillers -masters $::env(WL_MASTERS) $::env(WL_CDL)
