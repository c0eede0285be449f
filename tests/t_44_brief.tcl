# The brief check (flow/brief_check.tcl) on synthetic inputs written here: a four-row brief, a map of
# two IDs to checks, a results file of the kind tests/run.tcl writes and an OPEN-FIGURES with the other
# two open. The exact set passes; each way of being wrong fails, one change from the exact set: the
# copy one character off the client's file, an ID neither proved nor open (or open only outside
# "Not built yet"), a mapped check that failed, one that did not run (its file absent, the name
# only as a prefix of another check's, the name in another file), a mapped file that ended badly,
# an open row for a proved ID, an ID twice, IDs the brief lacks, no results file. The real brief
# and this run's results: tests/t_90_openfig.tcl, after every other test.
source [file join [file dirname [info script]] lib.tcl]
package require json::write
set gate [list [info nameofexecutable] [file join $wl::root flow brief_check.tcl]]
set d [t::casedir brief]

wl::writefile $d/brief.md "# a brief\n\n## Things\n| ID | what |\n|---|---|\n| X-a | one |\n| X-b | two |\n\n## More\n| ID | what |\n|---|---|\n| X-c | three |\n| X-d | four |\n"
file copy -force $d/brief.md $d/shared.md
wl::writefile $d/shared_1char.md [string map {"| X-d | four |" "| X-d | foul |"} [wl::readfile $d/brief.md]]
# X-b's check name holds ': ' as some real ones do (the name is matched, not the detail)
set proofs {X-a {{t_01_x:chk_a} {t_02_y:chk_*}} X-b {{t_01_x:chk b: with colon}}}
wl::writefile $d/proofs.tcl [list set proofs $proofs]\n
# one more ID, proved by a check that passes, but not in the brief
wl::writefile $d/proofs_unknown.tcl [list set proofs [concat $proofs {X-z {{t_01_x:chk_a}}}]]\n

# results: {file {result text ...} ...}, every file ok unless named in badly
proc results {name files {badly {}}} {
    set rows {}; set ends {}
    foreach {f checks} $files {
        lappend ends $f [json::write string [expr {$f in $badly ? "ended badly" : "ok"}]]
        foreach {v text} $checks {
            lappend rows [json::write object file [json::write string $f] result [json::write string $v] check [json::write string $text]]
        }
    }
    wl::writefile $::d/$name.json [json::write object stage [json::write string end] files [json::write object {*}$ends] results [json::write array {*}$rows]]\n
    return $::d/$name.json
}
set x1 {PASS {chk_a: exit 0} PASS {chk b: with colon: exit 0} PASS {other: exit 0}}
set y2 {PASS {chk_1: exit 0} PASS {chk_2: exit 1 (1 expected: caught)}}
set good [results good [list t_01_x $x1 t_02_y $y2]]
set failed [results failed [list t_01_x $x1 t_02_y {PASS {chk_1: exit 0} FAIL {chk_2: exit 0}}]]
set nofile [results nofile [list t_01_x $x1]]
set prefix [results prefix [list t_01_x [string map {chk_a: chk_a2:} $x1] t_02_y $y2]]
set elsewhere [results elsewhere [list t_01_x [lrange $x1 2 end] t_02_y [concat $y2 {PASS {chk_a: exit 0}}]]]
set badly [results badly [list t_01_x $x1 t_02_y $y2] t_01_x]
# a listed miss (tests/run.tcl writes MISS for a FAIL listed in OPEN-FIGURES.md)
set missed [results missed [list t_01_x $x1 t_02_y {PASS {chk_1: exit 0} MISS {chk_2: exit 1}}]]

set head "# Open figures\n\n| figure | target | today |\n|---|---|---|\n| compare.fig_a | 1 | 2 |\n\n## Not built yet\n\n| ID | target | today | why |\n|---|---|---|---|\n"
set rc "| X-c | three | not started | |\n"
set rd "| `X-d` | four | not started | |\n"
wl::writefile $d/open.md $head$rc$rd
wl::writefile $d/open_no_d.md $head$rc
wl::writefile $d/open_d_outside.md [string map [list "## Not built yet" "$rd\n## Not built yet"] $head]$rc
wl::writefile $d/open_a_proved.md $head$rc$rd[string map {X-c X-a} $rc]
wl::writefile $d/open_twice.md $head$rc$rd$rc
wl::writefile $d/open_unknown.md $head$rc$rd[string map {X-c X-z} $rc]
wl::writefile $d/open_a_missed.md $head$rc$rd[string map {X-c X-a} $rc]

set g [concat $gate [list --brief $d/brief.md --proofs $d/proofs.tcl]]
set s [list --shared $d/shared.md]
t::must_pass brief_exact {*}$g {*}$s --results $good --open $d/open.md
t::must_pass brief_no_shared_file {*}$g --shared $d/nonesuch.md --results $good --open $d/open.md
t::must_fail brief_copy_one_char_off {*}$g --shared $d/shared_1char.md --results $good --open $d/open.md
t::must_fail brief_id_neither {*}$g {*}$s --results $good --open $d/open_no_d.md
t::must_fail brief_open_row_outside_section {*}$g {*}$s --results $good --open $d/open_d_outside.md
t::must_fail brief_mapped_check_failed {*}$g {*}$s --results $failed --open $d/open.md
# an ID whose only unpassed check is a listed miss is open, not proved: with its open row it
# passes, without it it fails
t::must_pass brief_listed_miss_open {*}$g {*}$s --results $missed --open $d/open_a_missed.md
t::must_fail brief_listed_miss_not_open {*}$g {*}$s --results $missed --open $d/open.md
t::must_fail brief_mapped_file_did_not_run {*}$g {*}$s --results $nofile --open $d/open.md
t::must_fail brief_mapped_name_only_a_prefix {*}$g {*}$s --results $prefix --open $d/open.md
t::must_fail brief_mapped_name_in_other_file {*}$g {*}$s --results $elsewhere --open $d/open.md
t::must_fail brief_mapped_file_ended_badly {*}$g {*}$s --results $badly --open $d/open.md
t::must_fail brief_no_results {*}$g {*}$s --results $d/nonesuch.json --open $d/open.md
t::must_fail brief_open_row_for_proved {*}$g {*}$s --results $good --open $d/open_a_proved.md
t::must_fail brief_open_row_twice {*}$g {*}$s --results $good --open $d/open_twice.md
t::must_fail brief_open_id_not_in_brief {*}$g {*}$s --results $good --open $d/open_unknown.md
t::must_fail brief_mapped_id_not_in_brief {*}$gate --brief $d/brief.md --proofs $d/proofs_unknown.tcl {*}$s \
    --results $good --open $d/open.md
exit 0
