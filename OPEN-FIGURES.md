# Open figures

Each row is a written target not met yet (spec/corners.tcl: `targets`), with today's value. CI
prints this file; `tests/t_90_openfig.tcl` (flow/openfig_check.tcl, after every other test) fails
when a figure that misses its target has no row here, or when a row stands for a target already
met. No release is tagged while a row remains.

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
