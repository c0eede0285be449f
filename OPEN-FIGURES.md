# Open figures

Each row is a target not met yet, with today's value. CI prints this file; `tests/t_41_compare.tcl`
(flow/openfig_check.tcl) fails when a comparison figure that ours does not beat has no row here, or
when a row stands for a figure already beaten. No release is tagged while a row remains.

Comparison of wl_etl2_1 with sg13g2_dfrbpq_1: the same bench on both (flow/compare.tcl), typ 1.2 V
25 C, Magic-extracted, 11.13 fF load, 250 MHz, buffer-driven CLK and D at 97 ps. Lower is better.

| figure | target (kit register) | today (wl_etl2_1) | why / plan |
|---|---|---|---|
| compare.clk_charge_fF | < 4.41 fF | 5.89 fF | CLK drives MP1, MN1 (0.9 um, sized up for hold) and MNM1 (0.74 um) plus the Metal3 strap; the R+C extraction also adds split-node ground capacitance the kit's C-only figure lacks. Plan: narrower MNM1 and MN1 once the hold is won elsewhere, the same extraction for both cells. |
| compare.clkq_rise_ps | < 243.6 ps | 278.5 ps | three-NMOS write stack into XB against the keeper, output at _1 drive. Plan: wider stack (costs CLK charge), smaller XB load. |
| compare.clkq_fall_ps | < 249.3 ps | 323 ps | Q falls when XB rises; the data-gated pull-up (MPUD, MPUX) took it from 414 ps, still behind. Plan: wider pull-up pair. |

Also not better than the kit, though no row is required by the comparison: area (48.99 um2, equal to
sg13g2_dfrbpq_1: the nine-finger footer that buys the hold time costs five sites) and hold time
(0.47 ns typ / 0.87 ns slow at the fastest slews, so sr8 needs about four delay cells per stage).
