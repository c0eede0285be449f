# The runner's listed misses (tests/misses.tcl) on a synthetic open-figures file and results:
# a listed FAIL becomes MISS (not counted), an unlisted FAIL stays FAIL, a listed PASS is a FAIL
# (its row is stale), a listed check that did not run in a file that ran is a FAIL, a file that
# lists nothing is untouched; only rows of the "Listed misses" section count.
source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] misses.tcl]
set d [t::casedir misses]
wl::writefile $d/open.md "# Open figures\n\n| figure | why |\n|---|---|\n| t_09_z:chk_x | not a miss: another section |\n\n## Listed misses\n\n| check | why |\n|---|---|\n| t_05_a:chk_1 | reason one |\n| `t_05_a:chk 2: colon` | reason two |\n| t_06_b:chk_3 | reason three |\n"
set m [misses::read $d/open.md]
t::check misses_read [expr {[lsort [dict keys $m]] eq [lsort {t_05_a:chk_1 {t_05_a:chk 2: colon} t_06_b:chk_3}] && [dict get $m t_05_a:chk_1] eq "reason one"}] "read [dict keys $m]"
t::check misses_read_absent [expr {[dict size [misses::read $d/none.md]] == 0}] "no file: no misses"
# counts of a judged list
proc counts {l} {
    set c {PASS 0 FAIL 0 MISS 0}
    foreach {v text} $l { dict incr c $v }
    return $c
}
set r [misses::judge $m t_05_a {FAIL {chk_1: exit 1} PASS {chk_4: exit 0} FAIL {chk_5: exit 1} FAIL {chk 2: colon: exit 1}}]
t::check misses_listed_fail_is_miss [expr {[counts $r] eq {PASS 1 FAIL 1 MISS 2} && [lindex $r 0] eq "MISS"}] "judged $r"
set r [misses::judge $m t_05_a {PASS {chk_1: exit 0} FAIL {chk 2: colon: exit 1}}]
t::check misses_listed_pass_fails [expr {[counts $r] eq {PASS 0 FAIL 1 MISS 1} && [string match "*passed but is listed*" [lindex $r 1]]}] "judged $r"
set r [misses::judge $m t_05_a {FAIL {chk_1: exit 1}}]
t::check misses_listed_not_run_fails [expr {[counts $r] eq {PASS 0 FAIL 1 MISS 1} && [string match "*t_05_a:chk 2: colon is listed*did not run" [lindex $r end]]}] "judged $r"
set r [misses::judge $m t_07_c {FAIL {chk_1: exit 1} PASS {chk_2: exit 0}}]
t::check misses_other_file_untouched [expr {$r eq {FAIL {chk_1: exit 1} PASS {chk_2: exit 0}}}] "judged $r"
set r [misses::judge $m t_09_z {FAIL {chk_x: exit 1}}]
t::check misses_other_section_ignored [expr {[counts $r] eq {PASS 0 FAIL 1 MISS 0}}] "judged $r"
exit 0
