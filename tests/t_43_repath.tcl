# Register -> mux -> register hold test (flow/repath.tcl, flow/repath_sta.tcl), for every register
# cell (cell.tcl with an ff) at typ, slow and fast:
#   zero     the path passes at zero skew (the margin search's result in the detail)
#   past     skew = margin + 10 ps fails (exit 1); inside: skew = margin passes (both cached)
#   sta      at each corner with a Liberty, OpenSTA's hold slack is not more optimistic than the
#            simulated margin by more than 20 ps; sta_past: a --margin_ps that puts the slack 1 ps
#            past the tolerance fails, sta_inside: 1 ps inside passes; sta_hold_halved: our
#            Liberty with the cell's hold constraints halved (optimistic) fails
# Writes build/repath/repath.json: margins and STA slacks per cell and corner.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] libdamage.tcl]
package require json
package require json::write

set t0 [clock milliseconds]
set flow [file join $wl::root flow]
set tcl [info nameofexecutable]
set spec [wl::spec]
set tol 20
set regs [lmap c [wl::cells] {expr {[dict exists [wl::cell $c] ff] ? $c : [continue]}}]
set summary {}
foreach cell $regs {
    set cj {}
    foreach corner {typ slow fast} {
        set id ${cell}_$corner
        set rd [wl::rundir repath $cell $corner]
        set jf [file join $rd repath.json]
        file delete $jf
        set t1 [clock milliseconds]
        lassign [t::gate $tcl $flow/repath.tcl --cell $cell --corner $corner --margin --run_dir $rd] code out
        t::check repath_zero_$id [expr {$code == 0}] "exit $code; [t::last $out]"
        if {![file exists $jf]} { t::check repath_json_$id 0 "no $jf"; continue }
        set j [json::json2dict [wl::readfile $jf]]
        set m [dict get $j margin_ps]
        set o [dict create margin_ps $m margin_bound [json::write string [dict get $j margin_bound]] \
            zero_skew_passes [expr {$code == 0 ? "true" : "false"}] monotonic [dict get $j monotonic] \
            cycles [dict get $j cycles] seed [dict get $j seed] data_changes [dict get $j data_changes] \
            netlist_md5 [json::write string [dict get $j netlist_md5]] search_s [expr {([clock milliseconds] - $t1) / 1000.0}]]
        dict for {k v} [dict get $j context] { dict set o $k $v }
        # the limit cases re-use the search's runs (same decks, one cache): no new simulation
        if {[dict get $j margin_bound] eq ""} {
            set cd [t::casedir repath $id]
            t::must_fail repath_past_$id $tcl $flow/repath.tcl --cell $cell --corner $corner --skew_ps [expr {$m + 10}] --run_dir $cd/past
            t::must_pass repath_inside_$id $tcl $flow/repath.tcl --cell $cell --corner $corner --skew_ps $m --run_dir $cd/inside
        } else {
            t::check repath_limits_$id 0 "margin outside the search bounds ([dict get $j margin_bound] [dict get $j lo_ps]..[dict get $j hi_ps] ps): no limit cases"
        }
        # STA at each corner with a Liberty (a characterised corner must have one)
        set lib [file join $wl::build lib [dict get [wl::corner $corner] lib].lib]
        if {![file exists $lib]} {
            if {$corner in [dict get $spec characterised]} {
                t::check repath_sta_$id 0 "no Liberty $lib for a characterised corner"
            } else {
                puts "INFO repath_sta_$id: no Liberty at $corner ([file tail $lib]; spec characterised: [dict get $spec characterised]): STA not compared"
            }
            lappend cj $corner [json::write object {*}$o]
            continue
        }
        set sd [wl::rundir repath $cell $corner sta]
        t::must_pass repath_sta_$id $tcl $flow/repath_sta.tcl --cell $cell --corner $corner --margin_json $jf --tol_ps $tol --run_dir $sd
        set sf [file join $sd repath_sta.json]
        if {![file exists $sf]} { t::check repath_sta_json_$id 0 "no $sf"; lappend cj $corner [json::write object {*}$o]; continue }
        set slack [dict get [json::json2dict [wl::readfile $sf]] slack_ps]
        dict set o sta_slack_ps $slack
        dict set o sta_not_optimistic [expr {$slack <= $m + $tol ? "true" : "false"}]
        set cd [t::casedir repath $id]
        t::must_fail repath_sta_past_$id $tcl $flow/repath_sta.tcl --cell $cell --corner $corner --margin_json $jf \
            --margin_ps [format %.3f [expr {$slack - $tol - 1}]] --tol_ps $tol --run_dir $cd/sta_past
        t::must_pass repath_sta_inside_$id $tcl $flow/repath_sta.tcl --cell $cell --corner $corner --margin_json $jf \
            --margin_ps [format %.3f [expr {$slack - $tol + 1}]] --tol_ps $tol --run_dir $cd/sta_inside
        set t [wl::readfile $lib]
        foreach tab {rise_constraint fall_constraint} {
            set t [ld::scale $t $cell [dict get [wl::cell $cell] ff next_state] hold_rising $tab 0.5]
        }
        wl::writefile $cd/hold_halved.lib $t
        t::must_fail repath_sta_hold_halved_$id $tcl $flow/repath_sta.tcl --cell $cell --corner $corner --margin_json $jf \
            --lib $cd/hold_halved.lib --tol_ps $tol --run_dir $cd/sta_hold_halved
        lappend cj $corner [json::write object {*}$o]
    }
    lappend summary $cell [json::write object {*}$cj]
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
wl::writefile [file join [wl::rundir repath] repath.json] [json::write object \
    test [json::write string tests/t_43_repath.tcl] tol_ps $tol seconds $secs \
    note [json::write string "margin_ps: the largest extra delay of R2's clock (10 ps steps) with every capture right; sta_slack_ps: OpenSTA hold slack, same path, zero skew"] \
    cells [json::write object {*}$summary]]\n
puts [format "INFO t_43_repath: %d register cell(s) x 3 corners in %.0f s" [llength $regs] $secs]
exit 0
