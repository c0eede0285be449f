# OPEN-FIGURES.md against every figure's source (flow/openfig_check.tcl): the comparison with the
# kit register (make compare), the register -> mux -> register hold margins (t_43_repath writes
# build/repath/repath.json) and the sr8 block's hold cells per stage (t_50_block's run). The
# runner starts t_9* files only after every other test has finished, so these are this run's.
# The client's brief against the project (flow/brief_check.tcl): spec/brief.md equals
# ../shared/BRIEF.md, and every ID is proved by the checks spec/proofs.tcl maps it to, as this
# run's results record them (build/tests/results.json, written by tests/run.tcl before the t_9*
# files start), or open under "Not built yet" in OPEN-FIGURES.md (synthetic cases: t_44_brief).
source [file join [file dirname [info script]] lib.tcl]
t::must_pass openfig_repo tclsh [file join $wl::root flow openfig_check.tcl] \
    --block [file join $wl::build tests block sr8 holdcells.json]
t::must_pass brief_repo tclsh [file join $wl::root flow brief_check.tcl] \
    --results [file join $wl::build tests results.json]
exit 0
