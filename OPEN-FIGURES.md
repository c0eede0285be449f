# Open figures

Each row is a target not met yet, with today's value. CI prints this file; `tests/t_41_compare.tcl`
(flow/openfig_check.tcl) fails when a comparison figure that ours does not beat has no row here, or
when a row stands for a figure already beaten. No release is tagged while a row remains.

Comparison of wl_etl2_1 with sg13g2_dfrbpq_1: the same bench on both (flow/compare.tcl), typ 1.2 V
25 C, 11.13 fF load, 250 MHz, buffer-driven CLK and D at 97 ps. Both cells extracted by the one
recipe of every figure (R+C, each capacitance once, the kit's Magic technology with the sidewall
coupling halved: README, "The extraction recipe"). Lower is better.

| figure | target (kit register, same recipe) | today (wl_etl2_1) | why / plan |
|---|---|---|---|
| compare.clk_charge_fF | < 4.17 fF | 4.80 fF | CLK drives MP1, MN1 (0.9 um, sized up for hold) and MNM1 (0.74 um) plus the Metal3 strap. Plan: narrower MNM1 and MN1 once the hold is won elsewhere (issue 6). |
| compare.clkq_rise_ps | < 237.7 ps | 248.7 ps | three-NMOS write stack into XB against the keeper, output at _1 drive. Plan: wider stack (costs CLK charge), smaller XB load. |
| compare.clkq_fall_ps | < 237.5 ps | 273.0 ps | Q falls when XB rises through the data-gated pull-up (MPUD, MPUX). Plan: wider pull-up pair. |

Also not better than the kit, though no row is required by the comparison: area (48.99 um2, equal to
sg13g2_dfrbpq_1: the nine-finger footer that buys the hold time costs five sites) and hold time
(0.34 ns typ / 0.62 ns slow at the fastest slews, so sr8 needs delay cells in front of each stage).
