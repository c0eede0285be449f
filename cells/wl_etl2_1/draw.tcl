# Hand placement of wl_etl2_1 (Magic Tcl, batch Magic with the kit rc file):
#   cd <any> && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/wl_etl2_1/draw.tcl
# writes cells/wl_etl2_1/wl_etl2_1.mag (the committed layout source).
#
# Floor plan: one row of NMOS at the bottom, PMOS at the top, vertical poly gates shared where an
# NMOS and a PMOS have the same input. Left to right:
#   strip 1  [VSS|MNF VG| VG |MNF VG| VSS ... |MNF VG|] VG |MN1 CLK| C1      (+ MP1 above)
#            the footer: every MNF* finger of the CDL, NMOS only, alternating VSS and VG
#            contacts so that the last one shares MN1's VG (nine fingers: VSS at the left edge)
#   strip 2  C2 |MN2 C1| VG |MN3 C2| CKD                     (+ MP2, MP3 above)
#   strip 3  VSS |MNM2 CKD| N2 |MNM1 CLK| P |MNDB DB| X |MNX XB| VSS |MNXB X| XB |  | |MND DI| P
#   (PMOS)                               X |MPX XB| VDD |MPXB X| XB |MPUX X| NU |MPUD DI| VDD
#            the series pull-up VDD-MPUD-NU-MPUX-XB sits in the PMOS row over the XB drain, MND
#            (MPUD shares MND's DI gate) and P: MPUX's gate is a PMOS-only column ({g - MPUX}, the
#            NMOS diffusion runs on under it) reached from the MNXB/MPXB gate by a poly strap under
#            the XB column.
#   strip 4  VSS |MNO XB| Q                                  (+ MPO above)
#   strip 5  DB |MNI D| VSS |MNI2 DB| DI                     (+ MPI, MPI2 above)
#            the data inverters sit past the output inverter, so XB reaches MNO in Metal1 across
#            free channel only; DB (Metal2, low) goes back to MNDB and DI (Metal2, above it) to
#            MND/MPUD over the output inverter, whose Q pin bar stays below them.
# The footer sits at the left end, where the PMOS row above it is empty and nothing crosses it:
# the clock chain's wires stay short (C1 reaches MN2 by a poly jumper under the C2 column, C2
# reaches MN3 over the VG column, CKD reaches MNM2 across one break: CKD's capacitance slows the
# chain). The footer gates are one poly bar above the NMOS row with a single poly contact, over
# the footer's middle VG contact. With no PMOS at the left end there is no pSD at the left edge
# above the substrate tie (nothing for a neighbour's pSD to leave a notch against).
# Metal1 carries the rails, the N-P drain columns and the gate wires in the channel between the
# rows; Metal2 links the VG and the two P diffusions (low, over the NMOS row), carries DB to MNDB
# and DI to MND, and the D and Q pins; Metal3 carries CLK.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set cellname [file tail $here]
source [file join $root spec template.tcl]
set T $template
proc T {k} { dict get $::T $k }

# Kit rule values used for placement (um, IHP SG13G2 layout rules; psd_*_grow: how Magic's GDS
# output grows pSD from psd ties and from pdiff). The wire levels and pad offsets further down were
# placed by hand against M1.b 0.18, Gat.b 0.18, Cnt.e 0.14, V1 0.19 + 0.005/0.045 enclosures.
array set R {
    act_b 0.21   act_to_edge 0.105  gat_b 0.18   gat_c 0.18   gat_d 0.07
    cnt 0.16     cnt_b 0.18   cnt_c 0.07   cnt_f 0.11   m1_ext 0.05
    psd_j 0.30   psd_i 0.30   nw_c 0.31    psd_tie_grow 0.03  psd_pdiff_grow 0.18
    min_w_region 0.30  tab_to_edge 0.13
}
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# ---- device widths from the hand-written CDL (never retyped) ----
set cdl [open [file join $here $cellname.cdl]]
while {[gets $cdl line] >= 0} {
    if {[regexp -nocase {^\s*(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+W=([0-9.]+)u\s+L=([0-9.]+)u} \
            $line -> name d g s w l]} {
        set W($name) $w; lappend LG $l
    }
}
close $cdl
set Lg [lindex $LG 0]
foreach l $LG { if {$l != $Lg} { error "draw.tcl assumes one gate length; CDL has $LG" } }

# ---- the column list: contacts {c id Nnet Pnet}, gates {g Ndev Pdev}, stack {s}, break {b} ----
# footer: the CDL's MNF* fingers, laid out right to left from MN1's VG with alternating contacts
set fingers [lsort -dictionary [lsearch -all -inline -regexp [array names W] {^MNF\d+$}]]
if {![llength $fingers]} { error "draw.tcl: no footer fingers MNF* in the CDL" }
set fcols {}; set net VG; set k 0
foreach d [lreverse $fingers] {
    set net [expr {$net eq "VG" ? "VSS" : "VG"}]
    set fcols [linsert $fcols 0 [list c f[incr k] $net -] [list g $d -]]
}
set cols [concat $fcols {
    {c vgc  VG  VDD} {g MN1 MP1}  {c c1   C1  C1}   {b}
    {c c2   C2  C2}  {g MN2 MP2}  {c vg2  VG  VDD}  {g MN3 MP3}  {c ckd  CKD CKD}  {b}
    {c vss5 VSS -}   {g MNM2 -} {s} {g MNM1 -}     {c p1   P   -}   {g MNDB -}   {c x    X   X}
    {g MNX MPX}      {c vss2 VSS VDD}  {g MNXB MPXB}   {c xb   XB  XB}
    {g - MPUX} {s}   {g MND MPUD}     {c p2   P   VDD} {b}
    {c vss4 VSS VDD} {g MNO MPO}  {c q    Q   Q}  {b}
    {c db   DB  DB}  {g MNI MPI}  {c vss3 VSS VDD} {g MNI2 MPI2} {c di   DI  DI}
}]
proc wn {it} { lassign $it k n p; expr {$n eq "-" ? 0 : $::W($n)} }
proc wp {it} { lassign $it k n p; expr {$p eq "-" ? 0 : $::W($p)} }
# The NMOS diffusion runs on under a PMOS-only gate column ({g - P}: its poly comes down only to the
# channel): from item j, stepping by d, over PMOS-only gates and stacks, the index of the next NMOS
# gate, or "" when j is not a PMOS-only gate or the walk meets a contact first.
proc nthrough {j d} {
    set it [lindex $::cols $j]
    if {[lindex $it 0] ne "g" || [lindex $it 1] ne "-"} { return "" }
    while {1} {
        set it [lindex $::cols $j]
        switch [lindex $it 0] {
            g { if {[lindex $it 1] ne "-"} { return $j } }
            s { }
            default { return "" }
        }
        incr j $d
    }
}
# diffusion height at a contact: the widest neighbouring gate, at least a contact's worth
set n [llength $cols]
for {set i 0} {$i < $n} {incr i} {
    set it [lindex $cols $i]
    if {[lindex $it 0] ne "c"} continue
    set hn $R(min_w_region); set hp $R(min_w_region)
    foreach j [list [expr {$i-1}] [expr {$i+1}]] {
        set nb [lindex $cols $j]
        if {[lindex $nb 0] eq "g"} {
            set hn [expr {max($hn, [wn $nb])}]
            set hp [expr {max($hp, [wp $nb])}]
        }
        set d [expr {$j - $i}]
        set nn [nthrough $j $d]
        if {$nn ne ""} { set hn [expr {max($hn, [wn [lindex $cols $nn]])}] }
    }
    set HN($i) $hn; set HP($i) [expr {[lindex $it 3] eq "-" ? 0 : $hp}]
}
# contact-to-gate gap: 0.11 (Cnt.f); 0.14 where the diffusion steps down towards the gate,
# so the step stays Gat.d from the poly.
proc cgap {ci gi} {
    global cols HN HP R
    set g [lindex $cols $gi]
    set step 0
    if {[wn $g] > 0 && $HN($ci) > [wn $g] + 1e-9} { set step 1 }
    if {[wp $g] > 0 && $HP($ci) > [wp $g] + 1e-9} { set step 1 }
    expr {$step ? $R(gat_d) + $R(cnt_c) : $R(cnt_f)}
}
# x positions (relative), then centre the row in a whole number of sites
set x 0.0
for {set i 0} {$i < $n} {incr i} {
    set it [lindex $cols $i]
    set prev [expr {$i > 0 ? [lindex $cols $i-1 0] : "b"}]
    switch [lindex $it 0] {
        c {
            if {$prev eq "b"} { set x [expr {$x + $R(cnt_c)}] } else { set x [expr {$x + [cgap $i [expr {$i-1}]]}] }
            set X0($i) $x; set x [expr {$x + $R(cnt)}]; set X1($i) $x
        }
        g {
            set x [expr {$x + ($prev eq "s" ? $R(gat_b) : [cgap [expr {$i-1}] $i])}]
            set X0($i) $x; set x [expr {$x + $Lg}]; set X1($i) $x
        }
        s { }
        b { set x [expr {$x + $R(cnt_c) + $R(act_b)}] }
    }
}
set span [expr {$x + $R(cnt_c)}]
set site [T site_width]
set width [expr {$site * ceil(($span + 2*$R(act_to_edge)) / $site - 1e-9)}]
# The row is centred in the sites, unless the Q pin's Via1 pad (on the signal track nearest the Q
# column, see "Q:" below) then comes closer than M1.b 0.18 to the contact column left of Q: then the
# row moves left, at most down to the edge margin.
set qi [lsearch -exact [lmap it $cols {lindex $it 1}] q]
set qprev [lindex [lsearch -all -index 0 [lrange $cols 0 [expr {$qi - 1}]] c] end]
set off [snap [expr {($width - $span) / 2.0}]]
while {1} {
    set xc [expr {$off + ($X0($qi) + $X1($qi)) / 2.0}]
    set o [T signal_track_offset]; set p [T signal_track_pitch]
    set xq [expr {$o + $p * round(($xc - $o) / $p)}]
    if {$xq - 0.105 >= $off + $X1($qprev) + 0.18 - 1e-9} break
    set off [snap [expr {$off - 0.005}]]
    if {$off < $R(act_to_edge)} { error "draw.tcl: no row offset clears the Q via pad" }
}
foreach i [array names X0] { set X0($i) [snap [expr {$X0($i) + $off}]]; set X1($i) [snap [expr {$X1($i) + $off}]] }

# ---- lookups ----
for {set i 0} {$i < $n} {incr i} {
    set it [lindex $cols $i]
    switch [lindex $it 0] {
        c { set CI([lindex $it 1]) $i }
        g { foreach d [lrange $it 1 2] { if {$d ne "-"} { set GI($d) $i } } }
    }
}
proc cx {id}  { set i $::CI($id); expr {($::X0($i) + $::X1($i)) / 2.0} }
proc cx0 {id} { set ::X0($::CI($id)) }
proc cx1 {id} { set ::X1($::CI($id)) }
proc gx {d}   { set i $::GI($d); expr {($::X0($i) + $::X1($i)) / 2.0} }
proc gx0 {d}  { set ::X0($::GI($d)) }
proc gx1 {d}  { set ::X1($::GI($d)) }

# ---- vertical plan ----
set H [T height]
set half_tie [expr {[T tie_activ_width] / 2.0}]
set yN0 [expr {[T psd_rail_y1] + $R(psd_j)}]                      ;# NMOS gates pSD.j from the tie pSD
set yP1 [expr {$H - $half_tie - $R(psd_tie_grow) - $R(psd_i)}]    ;# PMOS gates keep pSD.i below the well tie
set yv  [expr {$yN0 + $R(cnt_c) + $R(cnt) / 2.0}]                 ;# low Via1 row on the NMOS contacts
set yvp [expr {$yP1 - $R(cnt_c) - $R(cnt) / 2.0}]                 ;# Via1 row on the PMOS contacts
# horizontal wire levels in the channel between the rows (centre lines)
set Lb   1.50     ;# XB (over the 0.30-0.74 devices)
set Lb2  1.62     ;# C1 jumper, C2, footer gate bar: Cnt.e 0.14 above the 0.90 chain/footer NMOS
set Ld   1.65     ;# DB (Metal2) onto MNDB: M1.b above the 0.90 P contact column
set Lckd 2.00     ;# CKD
set La   2.00     ;# X
set Lc   2.10     ;# DI (Metal2) onto MND/MPUD, M2.b above DB
set Ldb2 1.85     ;# DB (Metal1) onto MNI2
set Ldiv 2.45     ;# DI Via1 on its column, clear of MNI2's poly contact
set Ldin 1.20     ;# D onto MNI/MPI, its pin bar below DB's Metal2
set Lx   $La      ;# X poly strap from MNXB/MPXB under the XB column to MPUX's PMOS-only gate
set Lclk [expr {[T clock_track_offset] + 5 * [T clock_track_pitch]}]   ;# CLK Metal3 track (2.31)

proc track {x} { ;# nearest vertical signal track to x
    set o [T signal_track_offset]; set p [T signal_track_pitch]
    expr {$o + $p * round(($x - $o) / $p)}
}

load $cellname -silent
select top cell
erase

# ---- wells, ties, rails (template) ----
set ov [T nwell_overhang_x]
rect nwell [expr {-$ov}] [T nwell_y0] [expr {$width + $ov}] [T nwell_y1]
rect psd 0 [expr {[T vss_rail_y] - $half_tie}] $width [expr {[T vss_rail_y] + $half_tie}]
rect nsd 0 [expr {[T vdd_rail_y] - $half_tie}] $width [expr {[T vdd_rail_y] + $half_tie}]
set tc [T tie_cont_size]
for {set xc [T tie_cont_x0]} {$xc + $tc <= $width + 1e-9} {set xc [expr {$xc + [T tie_cont_pitch]}]} {
    rect psc $xc [expr {[T vss_rail_y] - $tc/2}] [expr {$xc + $tc}] [expr {[T vss_rail_y] + $tc/2}]
    rect nsc $xc [expr {[T vdd_rail_y] - $tc/2}] [expr {$xc + $tc}] [expr {[T vdd_rail_y] + $tc/2}]
}
set rw [expr {[T rail_width] / 2.0}]
rect metal1 0 [expr {[T vss_rail_y] - $rw}] $width [expr {[T vss_rail_y] + $rw}]
rect metal1 0 [expr {[T vdd_rail_y] - $rw}] $width [expr {[T vdd_rail_y] + $rw}]

# ---- diffusion rows and contacts ----
proc ncuts {h} { global R; expr {int(floor(($h - 2*$R(cnt_c) + $R(cnt_b) + 1e-9) / ($R(cnt) + $R(cnt_b))))} }
# contact cut block centred in [y0,y1]: returns {cy0 cy1}
proc cutspan {y0 y1} {
    global R
    set k [ncuts [expr {$y1 - $y0}]]
    set hh [expr {$k * $R(cnt) + ($k - 1) * $R(cnt_b)}]
    set c [expr {($y0 + $y1) / 2.0}]
    list [expr {$c - $hh/2}] [expr {$c + $hh/2}]
}
# N row (bottom-aligned at yN0), P row (top-aligned at yP1)
for {set i 0} {$i < $n} {incr i} {
    set it [lindex $cols $i]
    switch [lindex $it 0] {
        c {
            set ex0 [expr {$X0($i) - $R(cnt_c)}]; set ex1 [expr {$X1($i) + $R(cnt_c)}]
            rect ndiff $ex0 $yN0 $ex1 [expr {$yN0 + $HN($i)}]
            lassign [cutspan $yN0 [expr {$yN0 + $HN($i)}]] a b
            rect ndc $X0($i) $a $X1($i) $b
            set NC($i) [list $a $b]
            if {$HP($i) > 0} {
                rect pdiff $ex0 [expr {$yP1 - $HP($i)}] $ex1 $yP1
                lassign [cutspan [expr {$yP1 - $HP($i)}] $yP1] a b
                rect pdc $X0($i) $a $X1($i) $b
                set PC($i) [list $a $b]
            }
        }
        g {
            set l [lindex $cols $i-1]; set r [lindex $cols $i+1]
            foreach row {n p} dt {ndiff pdiff} {
                set w [w$row $it]
                if {$w == 0} continue
                set left  [expr {[lindex $l 0] eq "c" ? $X1([expr {$i-1}]) + $R(cnt_c) : $X0($i) - $R(gat_b)/2}]
                set right [expr {[lindex $r 0] eq "c" ? $X0([expr {$i+1}]) - $R(cnt_c) : $X1($i) + $R(gat_b)/2}]
                if {$row eq "n"} {
                    # over PMOS-only gate columns to the contact beyond them
                    foreach d {-1 1} {
                        set j [expr {$i + $d}]
                        while {[lindex $cols $j 0] eq "s" || ([lindex $cols $j 0] eq "g" && [lindex $cols $j 1] eq "-")} { incr j $d }
                        if {$j != $i + $d && [lindex $cols $j 0] eq "c"} {
                            if {$d < 0} { set left [expr {$X1($j) + $R(cnt_c)}] } else { set right [expr {$X0($j) - $R(cnt_c)}] }
                        }
                    }
                }
                if {$row eq "n"} { rect $dt $left $yN0 $right [expr {$yN0 + $w}] } \
                else             { rect $dt $left [expr {$yP1 - $w}] $right $yP1 }
            }
        }
    }
}

# pSD at the two side edges (Magic grows it from pdiff by 0.18 and from PMOS gates by 0.30): the
# end drains get pdiff tabs up to Act.b below the well tie and down to 0.12 under the end gate, so
# the pSD there is one solid block from below the end gate's own pSD up to the well tie, crossing
# the cell edge. A neighbour's pSD (ours mirrored, or a kit cell's) then merges with it instead of
# leaving a pSD.b notch (found by the abutment array, flow/abut.tcl). The tabs reach tab_to_edge
# from the side edges whatever slack the site rounding leaves (pSD then crosses the edge by 0.05;
# two tabs across an abutment are 0.26 apart, Act.b 0.21).
# An end without PMOS (the footer's VSS at the left) has no pSD at the edge and needs no tab.
foreach {ci gi side} [list 0 1 left [expr {$n-1}] [expr {$n-2}] right] {
    if {[lindex $cols $ci 3] eq "-"} continue
    set top [expr {[T vdd_rail_y] - $half_tie - $R(act_b)}]
    set bot [expr {max($yP1 - [wp [lindex $cols $gi]] - $R(psd_i) + $R(psd_pdiff_grow), [T nwell_y0] + $R(nw_c))}]
    if {$side eq "left"} {
        rect pdiff [expr {min($X0($ci) - $R(cnt_c), $R(tab_to_edge))}] $bot [expr {$X0($gi) - $R(gat_d)}] $top
    } else {
        rect pdiff [expr {$X1($gi) + $R(gat_d)}] $bot [expr {max($X1($ci) + $R(cnt_c), $width - $R(tab_to_edge))}] $top
    }
}

# ---- gate poly, poly contacts ----
# pc placement per gate: {device dx y m1-extension}; dx from the gate centre moves the contact over
# the neighbouring column that is free in the channel.
set pcs [list \
    [list MN1 -0.115 $Lclk via] [list MN3 -0.085 $Lb2 v] \
    [list MNM2 -0.085 $Lckd h]  [list MNM1 0.085 $Lclk via] [list MNDB -0.115 $Ld via] \
    [list MNX  0.085 $Lb v]     [list MNXB -0.085 $La v]  [list MND 0.085 $Lc via] \
    [list MNI 0.115 $Ldin via]  [list MNI2 -0.085 $Ldb2 v] [list MNO -0.085 $Lb v] ]
proc pcon {xc y ext} {
    global R
    rect poly [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$xc - 0.08}] [expr {$y - 0.08}] [expr {$xc + 0.08}] [expr {$y + 0.08}]
    switch $ext {
        v   { rect metal1 [expr {$xc - 0.08}] [expr {$y - 0.13}] [expr {$xc + 0.08}] [expr {$y + 0.13}] }
        h   { rect metal1 [expr {$xc - 0.13}] [expr {$y - 0.08}] [expr {$xc + 0.13}] [expr {$y + 0.08}] }
        via { rect metal1 [expr {$xc - 0.105}] [expr {$y - 0.215}] [expr {$xc + 0.105}] [expr {$y + 0.215}]
              rect via1 [expr {$xc - 0.10}] [expr {$y - 0.10}] [expr {$xc + 0.10}] [expr {$y + 0.10}] }
    }
}
foreach p $pcs {
    lassign $p d dx y ext
    set PCX($d) [expr {[gx $d] + $dx}]; set PCY($d) $y
}
# footer fingers: gates up to the bar at Lb2
set footer {}
foreach it $cols { if {[lindex $it 0] eq "g" && [lindex $it 1] in $fingers} { lappend footer [lindex $it 1] } }
foreach d $footer { set PCY($d) $Lb2 }
# the footer's VG contacts; the bar's contact goes over the one nearest the bar's middle
set fvg [lmap it $cols {expr {[lindex $it 0] eq "c" && [lindex $it 2] eq "VG" && [lindex $it 3] eq "-" ? [lindex $it 1] : [continue]}}]
set fmid [expr {([gx0 [lindex $footer 0]] + [gx1 [lindex $footer end]]) / 2.0}]
set vgm [lindex [lsort -real -index 1 [lmap id $fvg {list $id [expr {abs([cx $id] - $fmid)}]}]] 0 0]
for {set i 0} {$i < $n} {incr i} {
    set it [lindex $cols $i]
    if {[lindex $it 0] ne "g"} continue
    lassign $it k nd pd
    set bot [expr {$yN0 - $R(gat_c)}]
    if {$nd eq "-"} { set bot [expr {$Lx - 0.08}] }   ;# PMOS-only: down to its poly strap
    if {$pd ne "-"} { set top [expr {$yP1 + $R(gat_c)}] } else { set top [expr {$PCY($nd) + 0.15}] }
    rect poly $X0($i) $bot $X1($i) $top
}
foreach p $pcs { lassign $p d dx y ext; pcon $PCX($d) $y $ext }
# footer gate bar and its only poly contact, over the middle VG contact, joined to it in Metal1
rect poly [gx0 [lindex $footer 0]] [expr {$Lb2 - 0.15}] [gx1 [lindex $footer end]] [expr {$Lb2 + 0.15}]
pcon [cx $vgm] $Lb2 h
rect metal1 [cx0 $vgm] [lindex $NC($CI($vgm)) 1] [cx1 $vgm] $Lb2

# ---- contact columns in Metal1 ----
proc via1 {x y} { rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}] }
proc via2 {x y} { rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}] }
# Metal1 pad under a Via1 at (x,y), tall enough for M1 minimum area
proc v1pad {x y {dn 0.145} {up 0.285}} { rect metal1 [expr {$x - 0.105}] [expr {$y - $dn}] [expr {$x + 0.105}] [expr {$y + $up}] }
set m2bar {}     ;# drain pairs joined in Metal2 instead of a Metal1 column
for {set i 0} {$i < $n} {incr i} {
    set it [lindex $cols $i]
    if {[lindex $it 0] ne "c"} continue
    lassign $it k id nn pn
    lassign $NC($i) na nb
    if {$nn eq $pn && $nn ni $m2bar} {
        lassign $PC($i) pa pb
        rect metal1 $X0($i) [expr {$na - $R(m1_ext)}] $X1($i) [expr {$pb + $R(m1_ext)}]
        continue
    }
    if {$nn eq "VSS"} { rect metal1 $X0($i) 0 $X1($i) [expr {$nb + $R(m1_ext)}] } \
    else { rect metal1 $X0($i) [expr {$na - $R(m1_ext)}] $X1($i) [expr {$nb + $R(m1_ext)}] }
    if {$pn eq "VDD"} {
        lassign $PC($i) pa pb
        rect metal1 $X0($i) [expr {$pa - $R(m1_ext)}] $X1($i) $H
    }
}

# ---- nets ----
# VG: the VG diffusions joined in Metal2 low over the NMOS row
foreach id [concat $fvg {vgc vg2 p1 p2}] { v1pad [cx $id] $yv; via1 [cx $id] $yv }
rect metal2 [expr {[cx [lindex $fvg 0]] - 0.145}] [expr {$yv - 0.10}] [expr {[cx vg2] + 0.145}] [expr {$yv + 0.10}]
# P: the two P diffusions in Metal2
rect metal2 [expr {[cx p1] - 0.145}] [expr {$yv - 0.10}] [expr {[cx p2] + 0.145}] [expr {$yv + 0.10}]
# C1 -> MN2/MP2 gate: poly jumper under the C2 column
set xj [expr {[cx1 c1] + 0.08}]
pcon $xj $Lb2 v
rect metal1 [cx0 c1] [expr {$Lb2 - 0.08}] $xj [expr {$Lb2 + 0.08}]
rect poly $xj [expr {$Lb2 - 0.15}] [gx1 MN2] [expr {$Lb2 + 0.15}]
# C2 -> MN3/MP3 gate, over MN2's gate and the VG column
rect metal1 [cx0 c2] [expr {$Lb2 - 0.08}] [expr {$PCX(MN3) + 0.08}] [expr {$Lb2 + 0.08}]
# CKD -> MNM2 gate
rect metal1 [cx0 ckd] [expr {$Lckd - 0.08}] [expr {$PCX(MNM2) + 0.13}] [expr {$Lckd + 0.08}]
# CLK: Metal3 track over both clock gates, Via1+Via2 stacks
foreach d {MN1 MNM1} {
    set x $PCX($d)
    rect metal2 [expr {$x - 0.10}] [expr {$Lclk - 0.36}] [expr {$x + 0.10}] [expr {$Lclk + 0.40}]
    via2 $x $Lclk
}
set clk_m3 [list [expr {$PCX(MN1) - 0.145}] [expr {$Lclk - [T clock_pin_width]/2}] \
                 [expr {$PCX(MNM1) + 0.145}] [expr {$Lclk + [T clock_pin_width]/2}]]
rect metal3 {*}$clk_m3
# DB: its drain column to MNI2's gate in Metal1, and in Metal2 over the output inverter and the
# XB side of the latch to MNDB's gate
rect metal1 [cx1 db] [expr {$Ldb2 - 0.08}] [expr {$PCX(MNI2) + 0.08}] [expr {$Ldb2 + 0.08}]
v1pad [cx db] $Ld 0.145 [expr {$Ldb2 + 0.08 - $Ld}]; via1 [cx db] $Ld
rect metal2 [expr {$PCX(MNDB) - 0.145}] [expr {$Ld - 0.10}] [expr {[cx db] + 0.145}] [expr {$Ld + 0.10}]
# X -> MNXB/MPXB gate, XB -> MNX/MPX and MNO/MPO gates
rect metal1 [cx1 x] [expr {$La - 0.08}] [expr {$PCX(MNXB) + 0.08}] [expr {$La + 0.08}]
# X -> MPUX: a poly strap from the MNXB/MPXB gate, under the XB column's Metal1, to MPUX's gate
rect poly [gx0 MNXB] [expr {$Lx - 0.08}] [gx1 MPUX] [expr {$Lx + 0.08}]
rect metal1 [expr {$PCX(MNX) - 0.08}] [expr {$Lb - 0.08}] [expr {$PCX(MNO) + 0.08}] [expr {$Lb + 0.08}]
# DI: its drain column in Metal2, above DB's, back over the output inverter to the MND/MPUD gate
v1pad [cx di] $Ldiv 0.145 0.145; via1 [cx di] $Ldiv
rect metal2 [expr {[cx di] - 0.10}] [expr {$Lc - 0.10}] [expr {[cx di] + 0.10}] [expr {$Ldiv + 0.15}]
rect metal2 [expr {$PCX(MND) - 0.145}] [expr {$Lc - 0.10}] [expr {[cx di] + 0.10}] [expr {$Lc + 0.10}]
# D: the MNI/MPI gate only (its poly contact carries the Via1), the pin bar below DB's Metal2
set xdv $PCX(MNI)
set xd [track $xdv]
rect metal2 [expr {min($xd - 0.10, $xdv - 0.145)}] [expr {$Ldin - 0.10}] [expr {max($xd + 0.10, $xdv + 0.145)}] [expr {$Ldin + 0.10}]
set d_m2 [list [expr {$xd - [T signal_pin_width]/2}] 0.50 [expr {$xd + [T signal_pin_width]/2}] [expr {$Ldin + 0.10}]]
rect metal2 {*}$d_m2
# Q: pin bar on the track over the Q column
set xq [track [cx q]]
set yq 1.00
v1pad $xq $yq 0.145 0.145; via1 $xq $yq
# the track need not lie over the Q column: Metal1 from the column to the via pad
rect metal1 [expr {min([cx0 q], $xq - 0.105)}] [expr {$yq - 0.145}] [expr {max([cx1 q], $xq + 0.105)}] [expr {$yq + 0.145}]
set q_m2 [list [expr {$xq - [T signal_pin_width]/2}] 0.50 [expr {$xq + [T signal_pin_width]/2}] 1.30]   ;# below DB's Metal2
rect metal2 {*}$q_m2

# ---- labels: internal nodes by their CDL names, then the ports in CDL order ----
proc lab {name layer x y} { box values [snap $x] [snap $y] [snap $x] [snap $y]; label $name c $layer }
lab C1  metal1 [cx c1]  2.70
lab C2  metal1 [cx c2]  2.70
lab CKD metal1 [cx ckd] 2.70
lab VG  metal1 [cx vg2] 1.20
lab P   metal1 [cx p1]  0.90
lab N2  ndiff  [expr {([gx1 MNM2] + [gx0 MNM1]) / 2.0}] [expr {$yN0 + 0.30}]
lab DB  metal1 [cx db]  2.70
lab DI  metal1 [cx di]  2.70
lab X   metal1 [cx x]   2.70
lab XB  metal1 [cx xb]  2.70
source [file join $root cells $cellname cell.tcl]
set rails [list VDD [list 0 [expr {[T vdd_rail_y] - $rw}] $width [expr {[T vdd_rail_y] + $rw}]] \
                VSS [list 0 [expr {[T vss_rail_y] - $rw}] $width [expr {[T vss_rail_y] + $rw}]]]
set pinrect [dict create CLK $clk_m3 D $d_m2 Q $q_m2 {*}$rails]
set idx 0
foreach pin {CLK D Q VDD VSS} {
    set def [dict get $cell pins $pin]
    box values {*}[lmap v [dict get $pinrect $pin] {snap $v}]
    label $pin c [string tolower [dict get $def layer]]
    port make [incr idx]
    port class [dict get $def direction]
    port use [dict get $def use]
    if {[dict get $def use] in {power ground}} { port shape abutment }
}
# NU (the diffusion between MPUX and MPUD) lies under the D pin's Metal2: labelled after the ports,
# so that "port make" above finds only the D label in the D pin's box
lab NU  pdiff  [expr {([gx1 MPUX] + [gx0 MPUD]) / 2.0}] [expr {$yP1 - 0.25}]

# ---- cell properties, save ----
property FIXED_BBOX "0 0 $width $H"
property LEFclass CORE
property LEFsite [T site]
property LEFsymmetry "X Y"
select top cell
save [file join $here $cellname]
# keep the committed file stable: Magic stamps the save time
set f [file join $here $cellname.mag]
set fh [open $f]; set txt [read $fh]; close $fh
regsub -line {^timestamp [0-9]+$} $txt {timestamp 0} txt
set fh [open $f w]; puts -nonewline $fh $txt; close $fh
puts "draw.tcl: $cellname [format %.2f $width] x $H um ([expr {int(round($width / $site))}] sites)"
quit -noprompt
