# OPEN-FIGURES.md against every figure's source (flow/openfig_check.tcl): the comparison with the
# kit register (make compare), the register -> mux -> register hold margins (t_43_repath writes
# build/repath/repath.json) and the sr8 block's hold cells per stage (t_50_block's run). The
# runner starts t_9* files only after every other test has finished, so these are this run's.
source [file join [file dirname [info script]] lib.tcl]
t::must_pass openfig_repo tclsh [file join $wl::root flow openfig_check.tcl] \
    --block [file join $wl::build tests block sr8 holdcells.json]
exit 0
