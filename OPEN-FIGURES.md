# Open figures

Two lists: the figures (each row a written target not met yet, spec/corners.tcl: `targets`, with
today's value) and, under "Not built yet", every row of the client's brief (spec/brief.md, a copy of
../shared/BRIEF.md) that this run does not prove. CI prints this file; `tests/t_90_openfig.tcl`
(after every other test) fails when a figure that misses its target has no row here, or when a row
stands for a target already met (flow/openfig_check.tcl), and when a brief ID is neither proved by
the checks spec/proofs.tcl maps it to (all of which ran and passed in this run) nor open here, or is
both (flow/brief_check.tcl). No release is tagged while a row remains.

Sources: the comparison of wl_etl2_1 with sg13g2_dfrbpq_1 (flow/compare.tcl: the same bench on
both, typ 1.2 V 25 C, 11.13 fF load, 250 MHz, buffer-driven CLK and D at 97 ps, both cells
extracted by the one recipe of every figure: README, "The extraction recipe"); the register ->
sg13g2_mux4_1 -> register hold margin at typ, slow and fast (tests/t_43_repath.tcl, target at
least 100 ps); the hold cells the flow puts in each stage of the sr8 block (tests/t_50_block.tcl,
target at most one). Targets on the comparison are factors on the kit register's figure.

| figure | target | today (wl_etl2_1) | why / plan |
|---|---|---|---|
| compare.clk_charge_fF | <= 0.70 x 4.17 = 2.92 fF | 3.76 fF (0.90 x) | CLK drives MP1 (0.22 um), MN1 (0.40 um), the stack's MNM1 (0.74 um) and a Metal3 strap from MN1 across the chain to MNM1. MNM1 at 0.60 um gave 3.49 fF but CLK->Q 283/299 ps (1.19/1.26 x); the chain's first stage is already near minimum. Plan: move MNM1 beside MN1 (a short strap) and size the write path (MND/MNDB, keeper) so a narrower MNM1 keeps CLK->Q within 1.1 x. |
| compare.energy_act50_fJ | <= 0.75 x 42.92 = 32.19 fJ | 32.68 fJ (0.76 x) | the two data inverters (D -> DB -> DI, issue 6: a light D pin and part of the hold margin) add about 2 fJ per cycle at 50 % activity. Plan: the same as above (a lighter clock and stack); smaller DI inverter. |
| compare.area_um2 | <= 0.85 x 48.99 = 41.64 um2 (22 sites) | 52.62 um2 (29 sites, 1.07 x) | the nine-finger footer (8.1 um of NMOS, about ten sites) sets VG low enough for the chain to close the window in time; seven fingers lose about 70 ps of hold margin at slow. The data inverters cost two sites, a break one. Plan: one footer shared by the two latches of a D element (wl_etl2x2, wl_de2), where it costs half per bit. |
| block.sr8_hold_cells_per_stage | <= 1 per stage | 3 in the first stage (from the din port), 2 in each of the other seven; 17 in all (25, 4 / 3 per stage, before issue 6) | sr8 is a shift register: each Q drives the next D directly, with no mux between, so the data arrives one CLK->Q after the edge (about 250 ps at typ) while the Liberty's hold for a falling D is 294 ps at the bench's slews (a late falling D stops the write of a 1 before Q has risen, which the 1.1 x CLK->Q criterion counts), and the flow adds the 50 ps hold uncertainty and its 100 ps HOLD_SLACK_MARGIN. Behind one mux4 (the survivor memory's path) the same register needs none (t_43: 130 / 140 / 140 ps of margin). Plan: a longer data delay inside the cell (two more inverters: about 60 ps at typ, at the cost of setup, area and D energy), measured against this row and the comparison. |

Measured, not judged by CI (a time): the characterisation cost of one register at one corner
(bench/char_speed.sh; report bench/char_speed.md).

| figure | target | today (wl_etl2_1, typ) | why / plan |
|---|---|---|---|
| bench.char_cpu_per_register_corner | <= 150 CPU-s | 416 CPU-s on one core (previous characteriser 686 CPU-s in the same run: 0.61 x); 112 s wall on 8 cores (0.16 x) | the constraint trials: 287 CPU-s of 4 x 16 points, about 450 transients of 6 to 16 ns at a 20 ps step (40 ps put CLK->Q 2 ps long and a hold 21 ps off the 5 ps reference). Plan: restart each trial from the state after its initialising pulse (snsave / snload: the models pre-extracted so a reload is cheap), about half of each trial |

## Not built yet

Each row is an ID of the client's brief (spec/brief.md) that no CI check proves yet; the IDs that
are proved, and by which checks, are in spec/proofs.tcl.

| ID | target | today | why / plan |
|---|---|---|---|
| C-etl2_1 | wl_etl2_1 with every cell deliverable of the brief | every check of spec/proofs.tcl passes but one, a listed miss (below): the re-simulation at slow of the hold of a rising D at the fastest transitions | the characteriser and the re-simulation judge a swing back of Q differently (see Listed misses) |
| C-pgen_ls | wl_pgen_ls with every cell deliverable of the brief | not started | |
| C-dcvspg_2 | wl_dcvspg_2 with every cell deliverable of the brief | not started | |
| C-mux4x2 | wl_mux4x2 with every cell deliverable of the brief | not started | |
| C-de2 | wl_de2 with every cell deliverable of the brief | not started | |
| C-inv_1 | wl_inv_1 with every cell deliverable of the brief | not started | |
| C-inv_2 | wl_inv_2 with every cell deliverable of the brief | not started | |
| C-clkbuf_4 | wl_clkbuf_4 with every cell deliverable of the brief | not started | |
| C-tiehi | wl_tiehi with every cell deliverable of the brief | not started | |
| C-tielo | wl_tielo with every cell deliverable of the brief | not started | |
| C-tap | wl_tap with every cell deliverable of the brief | not started | |
| C-fill_1 | wl_fill_1 with every cell deliverable of the brief | not started | |
| C-fill_2 | wl_fill_2 with every cell deliverable of the brief | not started | |
| C-fill_4 | wl_fill_4 with every cell deliverable of the brief | not started | |
| C-tgff_1 | wl_tgff_1 with every cell deliverable of the brief | not started | |
| C-mxff_1 | wl_mxff_1 with every cell deliverable of the brief | not started | |
| C-etl1_1 | wl_etl1_1 with every cell deliverable of the brief | not started | |
| C-dcvspg_4 | wl_dcvspg_4 with every cell deliverable of the brief | not started | |
| C-dcvspg_8 | wl_dcvspg_8 with every cell deliverable of the brief | not started | |
| C-etl2x2 | wl_etl2x2 with every cell deliverable of the brief | not started | |
| B-re16 | 16-state radix-4 register exchange of wl_de2 beside sg13g2_mux4_1 and sg13g2_dfrbpq_1 rows; merged GDS kit DRC and LVS clean | not started (the only routed block is sr8, a shift register of wl_etl2_1) | needs wl_de2 |
| B-model | Tcl reference model of the block; the leading constant stages it may drop | not started | |
| B-icarus | the block decodes the model's sequences in Icarus | not started | needs B-re16, B-model |
| B-ngspice | the block decodes the model's sequences in ngspice, extracted | not started | needs B-re16, B-model |
| P-energy | every register: energy idle / 50 % / 100 %, CLK pin capacitance, CLK->Q, power-delay product, extracted, against wl_tgff_1, wl_mxff_1 and sg13g2_dfrbpq_1 | wl_etl2_1 against sg13g2_dfrbpq_1 only (flow/compare.tcl: energy at the three activities, CLK and D charge, CLK->Q, area; no power-delay product); wl_tgff_1, wl_mxff_1 and the other registers not started | |
| P-swing | the swing of every low-swing node measured, below VDD as its datasheet states | wl_etl2_1's CKD at typ, slow and fast under cell.tcl's bound, which the datasheet prints (t_21_swing); the other low-swing cells not started | |
| P-sharing | CLK->Q and hold time for 1, 2, 4 and 8 latches on one pulse generator | not started | needs the DCVSPG cells |
| P-fast | every cell characterised at fast | 1 of the 20 cells (wl_etl2_1; t_15, t_40 at fast); 19 not started | closes with the last cell |
| F-s0s1 | S0 and S1 swapped on wl_mux4x2, caught by LVS and simulation | not started | needs wl_mux4x2 |
| F-pulsecut | the pulse node cut between generator and latch 2 of wl_dcvspg_2, caught by LVS | not started | needs wl_dcvspg_2 |
| CI-order | central cells and the routed block first, sequential cells with their Liberty arcs, more cells only after these pass | not built: `make test` builds every cell and runs the test files in name order, as many at once as `nproc` (each holding a slot of the runner's pool), t_9* last; nothing waits on a stage passing | the order has no cell groups yet to put first: it is due with the second group of cells |
| CI-60 | the whole CI ends within 60 minutes | 2964 s (49 min) on two cores (`taskset -c 0,1 bash .ci/run`, clean clone of 5ba4536); on 8 cores see README | no test can prove it: .ci/run prints `CI time: N s wall, M s CPU` after the tests have ended, and the runner sees neither the build before it nor the time after it. Plan: .ci/run fails past 3600 s, or hands its start time to a last t_9* test; on two cores t_43_repath (963 s), t_40_resim (850 s) and t_34_char_bits (846 s) are the longest |
| N-scan | scan and enable variant of wl_dcvspg_4 | not started | next release |
| N-condcap | conditional-capture pulse generator | not started | next release |
| N-mc | Monte Carlo of pulse width against hold time | not started | next release |
| N-1v0 | characterisation at 1.0 V | not started | next release |

## Listed misses

Checks that fail and stay in the suite: tests/run.tcl prints each as MISS and does not count it
(its result is MISS, so no brief ID it proves counts as proved); a listed check that passes, or
that does not run in a test file that ran, fails the run. Each row is `<test file>:<check name>`.

| check | why / plan |
|---|---|
| t_40_resim:resim_real_wl_etl2_1_slow | the hold of a rising D at slow, 18.6 ps CLK and D: the characteriser's 0.2333 ns (the passing end of a 3 ps bracket, Q judged after CLK fell) is 10.5 % under the re-simulation's boundary (its trial at 0.2566 ns fails, at 0.261 ns passes): with D 0.25-0.28 ns after CLK, Q settles low and then swings back to 0.11-0.2 V, which has decayed by the characteriser's check and not by the re-simulation's window (1.1-1.9 ns after CLK). The previous characteriser passed here by its 8 ps bracket (0.2375 ns). Plan: one criterion for both benches (Q within 10 % of its rail from its settling time on), which moves this hold by about 50 ps and the rising-D holds at typ by about 30 ps, with a reference run of the same criterion |
