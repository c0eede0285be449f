# Separate-supply energy cross-check (flow/energy_xcheck.tcl, client row P-xcheck): the energy per
# cycle of compare.tcl's primary method (-VDD integ i(Vdut)) against a bench where each cell is fed
# only by a pre-charged capacitor. Fails when any window of any cell differs by more than 1 %, when
# a primary deck with the CLK driver wired to the cell's supply is not caught, or when the 1 % limit
# is not where it should be (1.01 % off fails, 0.99 % passes, both directions; these re-use the
# cached capacitor runs and cost no ngspice time).
source [file join [file dirname [info script]] lib.tcl]
source [file join $wl::root flow lib spicebench.tcl]
package require json
package require json::write

set flow [file join $wl::root flow]
set t0 [clock milliseconds]
set dir [t::casedir energy_xcheck]
file delete -force $dir
file mkdir $dir
# the comparison of the build (make compare: build/compare), whose primary figures are checked
set cmp [file join $wl::build compare]
set jf [file join $cmp compare.json]
if {![file exists $jf]} { t::check xcheck_compare_json 0 "no $jf (make compare)"; exit 0 }

# {bench cells} as json text: the two objects energy_xcheck reads
proc jv {v} { if {[string is double -strict $v]} { return $v }; json::write string $v }
proc xjson {bench cells} {
    set bo [dict map {k v} $bench {
        switch -- $k {
            pattern { json::write array {*}$v }
            windows { json::write array {*}[lmap w $v {json::write object name [json::write string [dict get $w name]] first [dict get $w first] cycles [dict get $w cycles]}] }
            default { jv $v }
        }
    }]
    set co [dict map {who c} $cells {
        json::write object {*}[dict map {k v} $c {expr {$k eq "pins" ? [json::write object {*}[dict map {p n} $v {json::write string $n}]] : [jv $v]}}]
    }]
    return [json::write object bench [json::write object {*}$bo] cells [json::write object {*}$co]]\n
}
set j [json::json2dict [wl::readfile $jf]]
set b [dict get $j bench]
set vdd [dict get $b vdd]

# 1. the real agreement: every window of every cell within 1 %
set real [file join $dir real]
set cache [file join $real cache]
set t1 [clock milliseconds]
lassign [t::gate tclsh $flow/energy_xcheck.tcl --json $jf --run_dir $real --tol_pct 1.0] code out
t::check xcheck_real [expr {$code == 0}] "exit $code; [t::last $out]"
set txc [expr {([clock milliseconds] - $t1) / 1000.0}]
set xf [file join $real energy_xcheck.json]
if {![file exists $xf]} { t::check xcheck_real_json 0 "no $xf"; exit 0 }
set x [json::json2dict [wl::readfile $xf]]
dict for {who ws} [dict get $x cells] {
    dict for {w v} $ws {
        t::check xcheck_${who}_$w [expr {abs([dict get $v diff_pct]) <= 1.0}] [format "primary %.4f fJ, capacitor %.4f fJ (%+.3f %%, 1 %% allowed)" \
            [dict get $v primary_fJ] [dict get $v capacitor_fJ] [dict get $v diff_pct]]
    }
}
set nruns [dict get $x ngspice_runs]

# a copy of the json with the primary figures given by pf {who {window fJ ...}}; runs energy_xcheck
# on it with the real case's cache and returns {exit-code last-line ngspice-runs}
proc damaged {name pf} {
    global j b dir flow cache
    set cells [dict get $j cells]
    dict for {who ws} $pf { dict for {w e} $ws { dict set cells $who energy_${w}_fJ $e } }
    set f [file join $dir $name.json]
    wl::writefile $f [xjson $b $cells]
    set rd [file join $dir $name]
    lassign [t::gate tclsh $flow/energy_xcheck.tcl --json $f --run_dir $rd --tol_pct 1.0 --cache_dir $cache] code out
    set runs [expr {[file exists $rd/energy_xcheck.json] ? [dict get [json::json2dict [wl::readfile $rd/energy_xcheck.json]] ngspice_runs] : "?"}]
    return [list $code [t::last $out] $runs]
}
proc must {name want pf} {
    lassign [damaged $name $pf] code last runs
    t::check $name [expr {$code == $want}] "exit $code ($want expected); $last"
    t::check ${name}_cached [expr {$runs eq "0"}] "$runs ngspice runs (0 expected: the capacitor decks are cached)"
}

# 2. compare's own primary deck of ours with the CLK driver wired to the cell's supply
set sp [wl::readfile [file join $cmp ours ours.sp]]
set n [regsub -all -line {^(Xckdrv ck_b ck_in) vdrv (0 sg13g2_buf_1)$} $sp {\1 vdut \2} bad]
t::check xcheck_miswired_deck [expr {$n == 1}] "$n CLK driver line(s) rewired in $cmp/ours/ours.sp (1 expected)"
set mis {}
if {$n == 1} {
    set lines [lmap l [split [string trimright $bad \n] \n] {expr {[string tolower $l] eq ".end" ? [continue] : $l}}]
    set r [sb::run [file join $dir miswired] ours_miswired $lines]
    incr nruns
    foreach w [dict get $b windows] {
        set nm [dict get $w name]
        dict set mis ours $nm [expr {-[sb::get $r q_$nm] * $vdd / [dict get $w cycles] * 1e15}]
    }
    puts "INFO miswired primary of ours (CLK driver on vdut): [join [lmap {w e} [dict get $mis ours] {format "%s %.3f fJ (real %.3f)" $w $e [dict get $j cells ours energy_${w}_fJ]}] {, }]"
    must xcheck_miswired 1 $mis
}

# 3. the 1 % limit: primary figures scaled to sit exactly 1.01 % / 0.99 % from the capacitor's,
# one window past (each direction, the others equal), or every window inside
set capf [dict map {who ws} [dict get $x cells] {dict map {w v} $ws {dict get $v capacitor_fJ}}]
proc scaled {f {only {}}} {
    global capf
    dict map {who ws} $capf {
        dict map {w e} $ws {expr {$only eq "" || $only eq [list $who $w] ? $e / (1 + $f) : $e}}
    }
}
must xcheck_past_plus 1 [scaled 0.0101 {ours act100}]
must xcheck_past_minus 1 [scaled -0.0101 {kit idle0}]
must xcheck_inside_plus 0 [scaled 0.0099]
must xcheck_inside_minus 0 [scaled -0.0099]

puts [format "INFO cost: energy_xcheck %d ngspice runs %.0f s; miswired deck 1 run; test %.0f s in all" \
    [dict get $x ngspice_runs] $txc [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit 0
