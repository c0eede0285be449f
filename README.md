# wordlatch

Standard cells for the open IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`) at 1.2 V: low-clock-power
registers for the register-exchange survivor memory of a Viterbi decoder, where registers and 4:1
muxes are nearly all the area and the clock is most of the energy. Two published pulsed latches are
ported to SG13G2 — the low-swing static edge-triggered latch "type 2" (diode-connected NMOS footer
under its clock inverter chain) and the DCVSPG pulsed latch with a shared low-swing pulse generator —
and built into pitch-matched slices. The reference papers are in `../shared/seeds` (its index says
how to cite each); the type-2 latch is that of "A Low Power Pulsed Edge-Triggered Latch for Survivor
Memory Unit of Viterbi Decoder" (the type-2 ETL paper), section III-B, Fig. 4(c) and Table I.

A cell counts only when it is clean in the kit's DRC and LVS, works after extraction, abuts kit rows
and itself, and routes in a real block; it is then compared with the kit's own cells on area, delay
and energy by our own benches. Figures not yet met are listed in [OPEN-FIGURES.md](OPEN-FIGURES.md).

## Cells

| cell | what | status |
|---|---|---|
| wl_etl2_1 | low-swing static edge-triggered latch, type 2 (D, CLK -> Q) | spine: DRC, LVS, extraction, characterisation at typ, slow and fast, register -> mux4 -> register hold margin, sr8 block |

wl_etl2_1 is the survivor-memory register: its Q drives a 4:1 mux whose output is the next
register's D, on one clock. Its hold time is the window from the rising CLK edge until the delayed
clock CKD (three inverters on the footed virtual ground) turns the stack off, less the data's own
delay through the cell's two data inverters. The first layout closed that window so late at slow
(C2 took 0.7 ns to rise: MP2's gate only swings down to the virtual ground) that a register behind
one `sg13g2_mux4_1` took the next cycle's data; the chain's second PMOS is now 1.0 um wide and D
drives one small inverter, and `tests/t_43_repath.tcl` holds the path's margin at typ, slow and fast
(figures in OPEN-FIGURES.md and the datasheet).

## On a fresh machine

Needs the machine image's tools (Magic 8.3, netgen, ngspice 45, KLayout with its Python module in
`$PYTHON_EXE`, OpenROAD + ORFS in `$FLOW_HOME`, Yosys, Icarus) and the kit in `$PDK_ROOT`.
Without the kit every command stops with a message that says `nokit`; so does any other kit or
release, or a stub with the right file names: the kit is recognised by content (`spec/kit.tcl`:
its CHANGELOG release heading and the sha256 of the 21 files the flow reads).

Build the library (every cell's GDS, LEF, netlists, Liberty at typ, slow and fast, Verilog, datasheets,
all under `build/`):

<!-- build command -->

    make lib

Run the tests (builds first when needed; ends with `N passed, N failed`):

<!-- test command -->

    make test

`.ci/run` installs what is missing (klayout-pex into `build/venv-kpex`, about 30 s; GNU `time`),
checks the tools and runs that test command. Every stage (`make` target) and every test file
prints its wall and CPU time (`stage char: ...`, `time t_40_resim: ...`), and `.ci/run` the whole
run's (`CI time: ...`). A clean clone of commit 2183c0c on this 8-core machine (`.ci/run`, empty
HOME): 1124 s in all (7352 CPU-s, 574 passed, 0 failed); `make lib` 220 s, of which the
characterisation of three corners 216 s (1445 CPU-s, 42 sessions side by side; the previous
characteriser took about 15 minutes, one session per corner), `make compare` 82 s, the tests 787 s
(5552 CPU-s; the longest: t_40_resim 559 s, t_43_repath 545 s, t_34_char_bits 379 s (the two-bit
register's characterisation), t_42_energy_xcheck 267 s). An earlier clean clone, of 871faaf,
took 873 s (5656 CPU-s; 571 passed, 1 failed: the brief check before its rule for listed misses),
the characterisation 182 s: the machine's speed varies by about a quarter
from run to run. On two cores (`taskset -c 0,1 bash .ci/run`, clean clone of commit 5ba4536, empty
HOME): 2964 s in all (5623 CPU-s, 574 passed); `make lib` 590 s (the characterisation 586 s),
`make compare` 184 s, the tests 2162 s (the longest: t_43_repath 963 s, t_40_resim 850 s,
t_34_char_bits 846 s).

## The extraction recipe: which netlist the figures come from

Every figure — Liberty, datasheet, the comparison with the kit register, OPEN-FIGURES — comes from
one netlist per cell, `build/cells/<cell>/<cell>.pex.spice`, made by one recipe (`spec/corners.tcl`,
key `extraction`; Magic procs in `flow/magic/extract.tcl`, finishing in `flow/lib/extraction.tcl`).
The comparison extracts the kit's `sg13g2_dfrbpq_1` from the kit GDS with the same procs and options
(`flow/extract.tcl`), and every netlist carries a header `* wordlatch extraction: <kind> recipe <id>`
that `flow/recipe_check.tcl` compares on both sides.

The recipe's kind is **R+C**: Magic's `extresist` resistance networks (devices on the pieces of split
nets, the resistors between them) with the capacitors of Magic's capacitance-only extraction, each
on the piece of its net that Magic gave the largest share. The other kind, **C only**
(`<cell>.alt.spice`), carries the same capacitors without the resistors; the comparison prints it as
a second table, and the difference between the two tables is what the wires' resistance does
(about 2 ps of CLK->Q on each cell, nothing on charge and energy).

Why not Magic's R+C netlist as written (the first flow's recipe): it counts capacitance wrongly.
`extresist` gives each piece of a split net (`rnode` in `.res.ext`) a share of the net's *coupling*
capacitance as capacitance to substrate. For a labelled net, `ext2spice extresist on` keeps the
`.ext`'s substrate and coupling capacitors and adds those rnode capacitances on top, so every
coupling capacitance is counted twice, once between the nets and once to ground; for an unlabelled
net, `extresist` kills the node, its coupling capacitors and its substrate capacitance are dropped,
and only the coupling moved to ground is left. On the two-piece wire of `tests/t_17_extract.tcl`
(Metal1 20.75 x 0.20 um, split by extresist, 0.30 um from a second wire) Magic's R+C netlist carries
3.50 fF on the wire where the C-only netlist carries 2.35 fF: 1.15 fF more, exactly the 1.15 fF
coupling to the neighbour (5.80 against 3.50 fF, 2.30 fF of coupling, with the kit's technology as
installed); an isolated wire beside them carries 1.739 fF in both, equal to its area and perimeter
times the kit's Metal1 coefficients. On wl_etl2_1 Magic's R+C netlist carried 22.8 fF in all against
10.9 fF C-only; with the recipe both kinds carry the same capacitance, net by net.

The Liberty, the datasheets and the comparison come from the R+C kind because it is the fuller model
of the same capacitors; the resistances move CLK->Q by about 2 ps (1 %) and nothing else, so the
choice between the two kinds decides no figure. The capacitance is what decides them.

The recipe extracts with the kit's Magic technology with one change, made by command at build time
(`wl::extract_tech`, spec key `sidewall_scale`): every `defaultsidewall` coefficient (same-layer
wire-to-wire coupling) is halved. This machine's Magic (8.3.629) applies the full coefficient to each
pair of facing edges; Magic from 8.3.679 on and klayout-pex's 2.5D engine apply half of it, and so
does an analytic estimate: 10 um of Metal1 at 0.18 um spacing couple by 2.21 fF with the full
coefficient, 1.17 fF with half, 1.08 fF by Sakurai-Tamaru. With the full coefficient Magic and
klayout-pex disagreed by 15-76 % on 24 of 32 signal nets; everything else they extract (area,
perimeter, overlap capacitance) agrees within 2 % on test wires. The two-piece wire test checks the
recipe's coupling against the halved coefficient by hand. The comparison still extracts the kit
register once more with the kit's technology as installed, to show that its bench reproduces the
KIT-NOTES figures (which were measured that way) within 3 %.

A second extractor, klayout-pex (2.5D, installed into a venv by `flow/kpex_install.sh`), checks the
recipe net by net (`flow/xext.tcl`; tolerance 15 % or 0.05 fF, the larger, and its reasons in that
file).

## The characteriser: independent sessions, short trials

`flow/char/char.tcl` (`make char`) splits each cell and corner into independent ngspice sessions,
one thread each, run side by side through `wl::parallel` (as many as `nproc`; under the test runner,
on the slots of its pool): one session per row of the delay table (CLK transition), one per
constraint kind (setup rise, setup fall, hold rise, hold fall), minimum pulse width, D pin charge
per state, leakage; first, one short session per corner simulates the kit buffer whose output
shapes every edge. Each session is `flow/char/session.tcl`: it loads the bench once
(`flow/char/bench.tcl`) and drives ngspice through its pipe mode (`flow/char/spice.tcl`), sending
each run's source waveforms (computed in Tcl, `flow/char/stim.tcl`), transient and measurements;
the search for each constraint is Tcl (`flow/char/search.tcl`), not ngspice's control language.

- Delay and power (`flow/char/delay.tcl`): at the smallest load, five edges as before (the energy
  and pin-charge windows); at the other loads three edges (set Q = 0, capture 1, capture 0) whose
  initialising edges are fast. Maximum step 7 ps at 1 fF (Q's edge lasts a few ps there), 20 ps at
  the other loads; above the smallest load, points of an edge closer than 5 ps are left out.
- Setup and hold (`flow/char/cons.tcl`): one test per transient, a fast initialising pulse whose
  fall lasts as long as the index's edges, `recover` of flat low, the test edge, maximum step
  20 ps; one reference CLK->Q per CLK transition (D far from the edge); the first point of a table bisects its wide bracket, every other
  point starts from a guess (the plane through its three neighbours, or the line along the first
  row or column) and steps outwards until one trial passes and one fails; setup, whose CLK->Q
  pushes out smoothly as D comes late, closes by interpolating the push-out onto the 1.1 x limit
  and one trial just across it; hold, whose Q glitches back abruptly, by halving. The entry is the
  passing end of a final bracket of at most 3 ps. A trial passes when Q makes its transition,
  CLK->Q is within 1.1 x the reference, Q does not cross 50 % twice, and Q is within 10 % of its
  rail at the check (`bench::qcheck`; hold: 0.5 ns after CLK fell).
- What a trial does not judge: Q swinging back under 50 % and decaying by the check. On wl_etl2_1
  at typ, with D rising 0.11-0.14 ns after CLK at the fastest transitions, Q falls through 50 %,
  swings back to 0.3-0.57 V and falls again, and passes (as with the previous characteriser); at
  slow, with D 0.26-0.28 ns after CLK, Q settles and then swings to 0.11-0.2 V. Failing such a
  swing (Q within 10 % of its rail from its settling time on) moved the hold of rising D by about
  30 ps at typ, and the re-simulation, which looks at Q only in a late window, then disagreed the
  other way; the two benches have to take one criterion together.
- Multi-bit registers (cell.tcl `bits`) are measured whole: every bit's D driven and Q loaded in
  the same transients, each bit with its own search; tests/t_34_char_bits.tcl characterises two
  extracted wl_etl2_1 on one clock and holds each bit to the single-bit tables.

Accuracy is held by `tests/t_32_char_accuracy.tcl` against a reference run of the previous method
(`flow/char.tcl` of f07de25, one session per corner, the deck in ngspice's control language) at a
5 ps step and 12 bisection steps on wl_etl2_1 at typ (`tests/cases/char_reference/`, made by its
`make.sh`): CLK->Q within 1 ps, transitions within 3 %, setup, hold and minimum pulse width within
10 ps, energies, capacitances and leakage within 1 % (spec/corners.tcl, `char_accuracy`).

Cost: `bench/char_speed.md` (made by `bench/char_speed.sh`, both characterisers on the same netlist
in one run).

## The independent re-simulation: every table, not one point

`flow/resim.tcl` (its bench in `flow/resim_bench.tcl`, measurements in `resim_measure.tcl` and
`resim_trials.tcl`, checks in `resim_checks.tcl` and `resim_power.tcl`) re-simulates every
register of the library (every bit of a multi-bit one, all bits in the same transients) against
its Liberty, apart from the characteriser: its own decks, schedules, pass criteria and search.
Each table is re-simulated ON index points (never interpolated across the wide constraint
intervals): the four corners of its index range and one interior point whose row and column
differ (a transposed table is seen); a 1-D table at its two ends and one interior point.

| Liberty entries | points | how | tolerance |
|---|---|---|---|
| CLK->Q cell_rise, cell_fall, rise/fall_transition; Q internal power; CLK capacitance | (0,0) (0,6) (6,0) (6,6) (2,4) of CLK transition x load | one run per point: five edges (store 0, idle, capture 1, idle, capture 0), delays, transitions, CLK charge per edge, supply energy per cycle | 5 % or 2 ps; internal power 10 % or 2 fJ per cycle (CLK, Q and D power summed as STA does); capacitance the worst case within 5 % |
| D internal power and capacitance | D transition index 0, 2, 6 | one run per point: D pulses with CLK low, Q = 0 and Q = 1 stored | 20 % or 1 fJ; 5 % |
| setup and hold, rise and fall | (0,0) (0,3) (3,0) (3,3) (1,2) of CLK x D transition | band test: with v the entry and tol = max(10 %, 10 ps), a trial at v + tol must pass and one at v - tol must fail (pass: CLK->Q at most 1.1 x its reference, Q settled, no glitch back), on the offsets the pins really saw; one more trial halves the band for the rise/fall order check | 10 % or 10 ps |
| min pulse width high and low | CLK transition index 0, 1, 3 | the same band test; every pulse must capture a 1 and, later, a 0 | 10 % or 10 ps |
| leakage per state and cell_leakage_power | the eight (CLK, D, Q) states | 20 us runs, the last microsecond averaged | 10 % or 1 pW; the cell value between the states' mean and max |

The stimulus is the edge shape the Liberty's header states (a kit buffer into 60 fF, normalised,
scaled to each index), simulated and sampled by the bench itself, from stiff sources; every run
measures the transitions it got and the Liberty is read there. The shape matters at the large
indices: at typ, CLK 0.52 ns and D 1.26 ns, the same 20-80 % transitions from kit buffers loaded
for them (the bench's first stimulus, measured while issue 7 was built) put the falling-D hold more
than 10 % above the entry and ideal ramps more than 10 % below it. Setup and hold trials follow exactly the CLK-low time
the header states ("2 ns or more": the worst case) between the edges' 2 % points, with the
previous D edge settled 2.5 ns before the clock edge; the constraint Q load is the header's.

What it found in the characteriser (fixed in `flow/lib/chardeck.tcl`, re-characterised), three
errors the one-point re-simulation could not see:
- a setup/hold test edge pushed later by a wide constraint bracket got a longer, more recovered
  CLK-low phase than the 2 ns the Liberty states: at typ, CLK 0.52 ns and D 1.26 ns, the
  falling-D hold came out 0.193 ns where 2 ns of low needs 0.234 ns (optimistic by 18 %); every
  edge now stays high until exactly 2 ns of low are left;
- the minimum pulse width measured CLK->Q from the nominal edge time, which the superposed edges
  of a narrow low pulse move: at fast, CLK 0.52 ns, an entry of 0.24 ns where a pulse of 0.45 ns
  still pushed CLK->Q out by 14 % (now 0.48 ns; at the largest transition 0.30 -> 2.71 ns at typ);
- the setup reference CLK->Q was taken with D at the top of the bisection bracket (0.5 ns before
  the edge at the first point), but CLK->Q is not monotonic in the setup time (at slow, 355 ps with
  D 0.2 ns before the edge, 401 ps at 0.5 ns, 407 ps from 2 ns on): the falling-D setup at slow was
  10.5 % longer than with data far from the edge (pessimistic); the reference now has D 2 ns or
  more before the edge.

Cost: one ngspice session per run, one thread each. wl_etl2_1 takes 143 runs at typ, 135 at slow
and 144 at fast (2 for the edge shape, 5 CLK->Q points, 3 D points, about 90 setup/hold trials, about
35 pulse-width trials, 8 leakage states); at typ, alone on this machine, 245 s (240 s user + 5 s
system CPU, about 4 CPU-minutes of the 6 allowed per register and corner). `tests/t_40_resim.tcl`
runs the three corners side by side; its damaged copies reuse the typ runs (a cache of identical
decks) and pay only for the trials whose times they move.

## What each produces

- `make lib`: `build/cells/<cell>/` GDS, LEF, LVS netlist, recipe netlist (`.pex.spice`, R+C) and
  the other kind (`.alt.spice`, C only);
  `build/cells/<cell>/char/<corner>.json` characterisation; `build/lib/wordlatch_<corner>.lib`;
  `build/verilog/wordlatch.v` (model with a specify block from the Liberty); `build/datasheets/`.
- `make promote`: copies the regenerated LEF, Liberty, Verilog and datasheets over `views/` (the
  committed views; the tests hold the committed copies to the regenerated ones).
- `make compare`: the comparison with the kit register, `build/compare/compare.md` (two tables:
  both cells by the recipe, both by the other kind; each figure against its target, a factor on
  the kit register's figure written in `spec/corners.tcl`, key `targets`) and `compare.json` (its
  figures, the bench, each cell's netlist and md5); `make test` makes it before the tests read it.
- `tclsh flow/repath.tcl --corner <c> --margin` (and `--kit` for sg13g2_dfrbpq_1): the register ->
  sg13g2_mux4_1 -> register hold margin; `flow/repath_sta.tcl` times the same path in OpenSTA.
- `make block`: the `sr8` block (8-stage shift register of wl_etl2_1) through Yosys and OpenROAD,
  timing at typ, slow and fast, hold cells per stage counted, DRC and LVS of the merged GDS, under `build/block/`.
- `make test`: DRC of the cell and of abutment arrays with kit cells, LVS (netgen and the kit's
  KLayout deck), the extraction recipe (each capacitance once; klayout-pex per net), post-layout
  function (on the committed Verilog model), low swing, Liberty, LEF, Verilog and datasheets against
  the committed views, an independent re-simulation of every Liberty table, reproducible views from
  a second folder, port-only GDS texts, the kit recognised by content, the register -> mux4 -> register hold test at typ, slow and
  fast with OpenSTA checked against it, the sr8 block, the not-a-kit-cell XOR, the spec test,
  damaged copies that each gate must catch, just-past-limit cases, `nokit`, the comparison with
  sg13g2_dfrbpq_1 and the open-figures check against the spec's targets. It prints
  OPEN-FIGURES.md and the closing count.

## Using the Liberty in a flow

Loading our Liberty (`build/lib/wordlatch_<corner>.lib` or the committed `views/lib/`) into a
synthesis moves every plain flip-flop of the design onto wl_etl2_1, without a word in the log. The
kit has no flip-flop without reset, so wl_etl2_1 (D, CLK -> Q) is the only cell Yosys's `dfflibmap`
finds as a direct match for `$_DFF_P_`; it takes every plain rising-edge flop and also those with
an enable or a synchronous reset (wl_etl2_1 with a mux or gate in front of D). Only flops with an
asynchronous set or reset stay kit registers. Without our Liberty the same plain flops become
`sg13g2_dfrbpq_1` with RESET_B tied high. Checked on a four-flop design (plain, enable, sync reset,
async reset) through ORFS synthesis, which runs `dfflibmap` and `abc` on every Liberty of
`LIB_FILES` (the kit's and ours): 3 wl_etl2_1 and 1 sg13g2_dfrbpq_1. ORFS's `1_2_yosys.log` names
no cell and warns of nothing; only `reports/.../synth_stat.txt` lists the cells. Yosys run by hand
(`read_liberty -lib` of both, `dfflibmap -liberty` of ours) shows the choice only as information,
`cell wl_etl2_1 (noninv, pins=3, area=48.99) is a direct match for cell type $_DFF_P_`, and stops on
the async-reset flop (`cannot be legalized`). To choose, in the block's `config.mk`:

- keep the kit register: `export DONT_USE_CELLS += wl_etl2_1` (all four flops became
  `sg13g2_dfrbpq_1`, RESET_B from a `sg13g2_tiehi`);
- use ours: plain flops need nothing more. To be sure no kit register is left,
  `export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2 sg13g2_dfrbp_1` (the platform already
  lists `sg13g2_dfrbp_2`; `dfflibmap` does not use the scan registers `sg13g2_sdf*`). Dropped one at
  a time, `dfflibmap` takes the next of the three; with all three gone a flop with an async set or
  reset stops synthesis with `cannot be legalized: dffs with async set or reset are not supported`,
  so a design that synthesises has only our registers.

Behind one `sg13g2_mux4_1` (the survivor memory's path) wl_etl2_1 needs no hold padding: the
register -> mux4 -> register path keeps 130 / 140 / 140 ps of hold margin at typ / slow / fast
(`tests/t_43_repath.tcl`). A shift register, where each Q drives the next D directly, does: in
sr8 the flow puts 2 `sg13g2_dlygate4sd1_1` on each register-to-register stage and 3 on the first
(from `din`), 17 in all (25 before issue 6's redesign); `make block` counts them per stage into
`build/block/sr8/holdcells.json` (`flow/block_holdcells.tcl`; target: at most one per stage, an
open figure).

What a block needs for our cell (`block/sr8/config.mk`, reasons from its comments):

| setting | why |
|---|---|
| `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` | the cell's abstract for placement and routing, its layout for the GDS merge |
| `ADDITIONAL_TYP_LIBS`, `ADDITIONAL_SLOW_LIBS`, `ADDITIONAL_FAST_LIBS` | the Liberty of each corner; `ADDITIONAL_LIBS` alone is ignored on this platform |
| `CORNERS = typ slow fast` | repair setup and hold at every characterised corner, not at typ alone: the latch's hold time and a buffer's delay do not scale alike from corner to corner |
| `MAKE_TRACKS` | tracks on the cell template's pin grid (Metal2 signal pins at x = 0.24 + k 0.48, Metal3 clock pin at y = 0.21 + k 0.42 um) counted from the row origin; the platform's make_tracks.tcl swaps the Metal2/Metal3 pitches and counts from the die corner. `block/sr8/make_tracks.tcl` reads the template from `WL_TEMPLATE` and checks the grids back |
| `PDN_TCL` | the platform's grid without its TopMetal straps (pitch 75.6 um, wider than this small core) |
| `DONT_USE_CELLS += sg13g2_dlygate4sd3_1 sg13g2_dlygate4sd2_1` | hold padding from the finer delay cells: one `sg13g2_dlygate4sd3_1` (about 0.6 ns at slow) per stage is too little for the latch's hold and two break setup; the repair then stops short |
| `HOLD_SLACK_MARGIN = 0.10` | the flow repairs hold against its own parasitic estimate while sign-off uses the kit's OpenRCX rules (more wire capacitance); a repair to zero slack left -0.015 ns at slow after extraction |

`DIE_AREA`, `CORE_AREA`, `PLACE_PINS_ARGS`, `OR_SEED` and `NUM_CORES` belong to the small block,
not to the cell. The config takes its own files (Verilog, SDC, make_tracks.tcl, pdn.tcl) from its
folder and the checkout and views from `WL_ROOT` and `WL_BUILD`, which `flow/block.tcl` exports;
it exports `WL_TEMPLATE` (`$WL_ROOT/spec/template.tcl`). So a copy of `block/sr8` runs from any
folder: `tclsh flow/block.tcl -config <copy>/config.mk -run <folder> sr8` (`-target floorplan`
stops after that ORFS stage). Run by a bare `make`, set `WL_ROOT` to the checkout; without it a
copy outside the checkout stops at once with `WL_ROOT=... is not a wordlatch checkout`.

## The tests (`tests/t_*.tcl`, as many at once as `nproc`, each holding a slot of the runner's pool)

| file | gate | damaged copies and just-past cases that must fail |
|---|---|---|
| t_01_nokit | build and tests stop with `nokit` unless PDK_ROOT holds the kit of spec/kit.tcl, recognised by content (CHANGELOG release heading, sha256 of 21 files) | PDK_ROOT empty, a kit folder holding nothing, unset; a stub of the 21 files, empty; one byte changed in the Magic tech file and in the stdcell GDS; a PDK_ROOT holding the kit only as `nokit` (the kit linked from another folder passes) |
| t_02_pool | the runner's slot pool (flow/lib/slot.sh, wl::parallel): 5 jobs on 2 slots never run more than 2 at once, one per slot, exit codes kept; a caller's own slot runs its jobs one at a time | a pool folder missing, or removed while a job waits: exit 125 naming it, the command never run; without a pool the command runs directly |
| t_03_misses | the runner's listed misses (tests/misses.tcl) on a synthetic OPEN-FIGURES: a listed FAIL counted as MISS, rows outside the section ignored, names holding ': ' | a listed check that passes, and one that did not run in a file that ran, fail; another file's results untouched |
| t_10_drc_cell | run_drc.py (no density, extra rules on) reports 0 items on the cell | a Metal1 gap 0.01 um under M1.b (exactly one item); `--max` one below the count |
| t_11_lvs_cell | netgen and the kit's KLayout deck both match the hand-written CDL; the LVS gate is a match only when both do | only contact of a node removed, D and CLK labels swapped, CKD cut, one W off by 0.01 um; MNO W +1.5 % and -1.5 % fail netgen (+0.5 % passes: the kit's 1 %, relative to the mean of both values); MNO W +-5 nm passes netgen but fails the KLayout deck, so the gate fails; MNO L +5 nm fails both |
| t_12_abut | 0 items on one array built outside Magic that holds every cell: each tiled, rows mirrored, kit cells on both sides and across both rails, and a kit tie contact 0.26 um from the VDD rail centre over each cell; two deck runs whatever the number of cells | in one damaged copy (`tests/cases/abut_plant.py`), per cell: an instance moved 0.01 um right, left and up (CntB.a1) and a kit tie contact 0.01 um inside Cnt.b, each found by its rule inside its own box, and no item elsewhere; a missing and a truncated array stop the gate with a message naming them; a shift claimed where the copy has none is named as not caught |
| t_13_notkit | XOR of Activ, GatPoly, Metal1 against every kit cell in 8 orientations finds no equal or near-equal cell | kit cells renamed and turned; a one-shape 5 nm look-alike |
| t_14_lef | committed LEF equals the regenerated one; pins inside their shapes and on the template tracks | a pin moved 0.5 um and 0.01 um off its shape; a number changed; SIZE off the site grid |
| t_15_libcheck | each committed Liberty figure within 1 % or 0.5 ps of the regenerated one; OpenSTA reads it cleanly | CLK->Q halved, hold halved, figures 1.1 % high and low (0.9 % passes), an arc removed |
| t_16_xext | each signal net's total capacitance within 15 % or 0.05 fF (the larger) of klayout-pex's, nets paired by connectivity, on every cell and sg13g2_dfrbpq_1 | one net 5 % of its limit past the tolerance above and below, on the relative limit and on the floor (5 % inside passes); a device terminal moved to a new net (unpaired) |
| t_17_extract | the recipe counts each capacitance once: on a two-piece wire of known capacitance, and net by net (R+C = C only) on every cell and the kit register | Magic's own R+C netlist (the coupling counted twice) on the wire, every cell and the kit register; two nets moved 0.15 % up or down (0.09 % passes) |
| t_18_gds_labels | every exported GDS carries texts on its ports only, each on the kit LVS deck's text pair of the pin's metal (8/25, 10/25, 30/25; the kit's own cells checked to follow it); internal names stay in the .mag and netlists (the swing node in the LVS and parasitic netlists) | an internal name added as a Metal1 text; a port text moved to x/0, to 63/0, to another metal's pair; a port text dropped (a second VSS text on its pair passes) |
| t_19_repro | a copy of the sources under another path exports the first cell: GDS, LEF, LVS, parasitic and C-only netlists byte-identical to build/; liberty.tcl there on build's characterisation results gives byte-identical Liberty at typ, slow, fast; no view holds either checkout's path; the datasheet's netlist md5 equals the rebuilt netlist's | one byte of the netlist changed (caught at that byte); the checkout path in a LEF comment |
| t_20_func | ngspice on the parasitic netlist equals the committed Verilog model (views/verilog/wordlatch.v) in Icarus for 64 seeded cycles, typ and slow | the committed model on negedge; the storage pair's keeper (cell.tcl `keeper`) 3x wider in a netlist copy (2x passes); one expected sample flipped; 63 cycles |
| t_21_swing | the low-swing node's swing stays under the datasheet bound, typ and slow | bound 10 mV under the measurement; the footer diode bridged (swing and function) |
| t_30_char | Liberty has the spec's indices, units and worst-case capacitances; Verilog compiles | broken groups, an index 0.1 % off, a negative delay |
| t_31_views | committed Verilog equals the regenerated one byte for byte; every committed datasheet figure within 1 % or 0.5 ps (ps/ns figures) of the regenerated one, its other text and its picture equal (flow/viewcheck.tcl) | a figure 1.1 % high and low (0.9 % passes), in ps and in fF; a 27 ps figure and a 0.0186 ns figure 0.6 ps off (0.4 ps passes); a changed word, the netlist md5, a row removed, the datasheet missing; one picture byte; the Verilog on negedge, a specify figure 0.1 ps off |
| t_32_char_accuracy | the characterisation at typ (flow/char/accuracy.tcl) against the reference run of the previous method at a 5 ps step and 12 bisection steps (tests/cases/char_reference/typ.json): CLK->Q within 1 ps, transitions within 3 %, setup, hold and minimum pulse width within 10 ps, energies, capacitances and leakage within 1 % (spec `char_accuracy`), every entry | per kind, one entry of a reference copy set 1.05 x the limit from the measurement above and below (0.95 x passes), the verdict naming kind and entry; the larger of two unequal deviations reported as the worst, in both orders (CLK->Q and energy); a table removed, a table cut short, a truncated and a missing reference |
| t_33_char_search | the constraint search (flow/char/search.tcl) on synthetic trials: the passing end of a final bracket of at most 3 ps whose failing end failed, from no guess, a close guess and guesses far off on either side, with the push-out secant and with halving; the secant takes fewer trials | a boundary above and below the outer bracket ends with no pass or no fail; the failing end taken for the result is caught |
| t_34_char_bits | two extracted wl_etl2_1 on one CLK (tests/cases/etl2_pair) characterised at typ as one register: each bit's delay, transition, constraint, pulse-width, arc and D energy and D capacitance tables within the accuracy limits of the single-bit run, the CLK energy and capacitance twice the single bit's within 1 %; the CPU of both runs printed | (the accuracy limits' cases are in t_32) |
| t_40_resim | flow/resim.tcl (its own bench, the edge shape the Liberty states) agrees with every Liberty table of every register at typ, slow and fast, at the four corners of each index range and one interior point: delays and transitions within 5 % or 2 ps, setup, hold and min pulse width within 10 % or 10 ps (band tests on the offsets the pins saw), internal power, pin capacitances (worst case) and leakage per state | whole tables: delay x2 and x0.5, rise/fall swapped, setup/hold swapped, hold halved, min pulse width halved, Q power x2, CLK capacitance and cell leakage min taken for max, D capacitance 6 % low (4 % passes); parts of tables: every hold entry halved but the first, CLK->Q at the two heaviest loads x0.6, the heaviest column at 1.055 / 0.945 x the measurement (1.045 / 0.955 pass); a setup, a hold and a min pulse width entry at a point that is not the first, its band edge 1.5 ps past the measured bracket on each side (1.5 ps inside passes) |
| t_41_compare | both cells of each table extracted by one recipe (header kind and recipe id); the bench reproduces the kit register's known C-only figures within 3 %; the open-figures check on synthetic figures | a kit netlist of the other kind, of another recipe id, without a header; a missing row, a row for a met target; a figure 0.1 % past its target without a row (0.1 % inside with one); a hold margin 10 ps short of 100 ps without a row (100 ps with one); 2 hold cells per stage without a row (1 passes); a missing source |
| t_42_energy_xcheck | the comparison's energy per cycle (idle, 50 %, 100 %; both cells, both kinds) within 1 % of a second bench where each cell is fed only from a pre-charged 100 nF capacitor (C/2 (V0^2 - V1^2)) | compare's own deck with the CLK driver on the cell's supply; one window 1.01 % off, above and below (0.99 % passes) |
| t_43_repath | the register -> sg13g2_mux4_1 -> register path (flow/repath.tcl: extracted registers, kit mux4 netlist, Q loaded by four mux inputs, one clock through kit buffers, 32 seeded cycles) captures right at zero skew at typ, slow and fast; its hold margin (largest extra delay of the second clock, 10 ps steps) is reported; OpenSTA's hold slack on the same path from our Liberty and the kit's is at most the simulated margin + 20 ps (flow/repath_sta.tcl) | the skew one step past the margin (must fail; the margin itself passes); STA given a simulated margin 1 ps past the 20 ps tolerance (1 ps inside passes); our Liberty with the hold tables halved |
| t_44_brief | flow/brief_check.tcl on synthetic inputs: the copy equal to ../shared/BRIEF.md, every ID proved (spec/proofs.tcl, this run's results) or open, never both | copy one character off; ID neither; open row outside its section; mapped check failed, not run, name only a prefix, in another file, file ended badly; no results; open row for a proved ID; ID twice; IDs not in the brief |
| t_50_block | sr8 routes; setup and hold met at typ, slow and fast with the spec SDC, derates and OpenRCX rules; merged GDS has 0 DRC items and matches LVS | timing 5 ps past zero, a Metal1 sliver, two nets swapped, a port label removed |
| t_51_spec | the SDC, derates, limits and Liberty names in the flow equal the spec; the timing record's files (SDC, each corner's OpenRCX rules, Liberty) are the spec's by sha256 of their content | each value kind changed once; SDC, rules and Liberty copies in another folder with one number changed (unchanged copies pass); a record whose sum is not its file's, without a sum, naming no file |
| t_52_block_copy | `block/sr8` copied to a fresh folder outside the checkout runs ORFS synthesis and floorplan by `flow/block.tcl -config` (the copy's make_tracks.tcl sourced, both pin grids read back) | the copy run by make without `WL_ROOT`; its make_tracks.tcl without `WL_TEMPLATE` and with it naming a missing file |
| t_90_openfig | OPEN-FIGURES.md lists exactly the figures whose written target (spec/corners.tcl: targets) is not met: the comparison with the kit register, the hold margins of t_43, the sr8 hold cells per stage of t_50; every brief ID (spec/brief.md, a copy of ../shared/BRIEF.md) is proved by the checks spec/proofs.tcl maps it to, passed in this run (build/tests/results.json), or open under "Not built yet" (runs after every other test) | (the cases are in t_41 and t_44) |

## Where things are

| path | holds |
|---|---|
| `spec/template.tcl` | the written cell template (height, site, rails, wells, ties, pin tracks) |
| `spec/corners.tcl` | corners, block SDC, derates, limits, Liberty indices |
| `spec/kit.tcl` | the kit this library is built on, by content: its release heading and the sha256 of the files the flow reads (`nokit` otherwise) |
| `spec/brief.md`, `spec/proofs.tcl` | the client's brief (a copy of ../shared/BRIEF.md, made by `cp`) and which CI checks prove each of its IDs |
| `cells/<cell>/` | source `.mag`, hand-written `.cdl`, `cell.tcl` (pins, function, arcs) |
| `flow/` | one Tcl script per flow stage or check (KLayout Python where KLayout needs it) |
| `flow/lib/wl.tcl` | shared helpers: paths, the kit check, spec access, tool runs, parallel jobs |
| `flow/magic/extract.tcl`, `flow/lib/extraction.tcl` | the extraction recipe (Magic side, finishing) |
| `flow/resim*.tcl` | the independent re-simulation of every Liberty table (bench, measurements, band trials, checks) |
| `flow/char/` | the characteriser: the driver (`char.tcl`), one session (`session.tcl`), its bench, stimulus, ngspice pipe, searches, one file per kind of run, the results JSON, the accuracy gate |
| `bench/` | benchmarks that are measured, not judged by CI: `char_speed.sh` and its report |
| `block/sr8/` | the block's Verilog, ORFS config and SDC |
| `views/` | committed LEF, Liberty, Verilog, datasheets |
| `tests/` | `t_*.tcl` test files, `cases/` inputs we write, `fixtures/` inputs from elsewhere |
| `OPEN-FIGURES.md` | each target not met yet, with today's value, and every brief ID not built yet |
