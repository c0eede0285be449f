# Open figures

Each row is a target not met yet, with today's value. CI prints this file; `tests/t_41_compare.tcl`
(flow/openfig_check.tcl) fails when a comparison figure that ours does not beat has no row here, or
when a row stands for a figure already beaten. No release is tagged while a row remains.

Comparison of wl_etl2_1 with sg13g2_dfrbpq_1: the same bench on both (flow/compare.tcl), typ 1.2 V
25 C, Magic-extracted, 11.13 fF load, 250 MHz, buffer-driven CLK and D at 97 ps. Lower is better.

| figure | target (kit register) | today (wl_etl2_1) | why / plan |
|---|---|---|---|
| compare.clk_charge_fF | < 4.41 fF | 5.58 fF | CLK drives MP1, MN1 (0.6 um) and MNM1 (0.74 um) plus a 3.2 um Metal3 strap; the R+C extraction adds about 0.8 fF of split-node ground capacitance on CLK that the kit's C-only figure lacks (C-only: 4.72 fF). Plan: narrower MNM1, CLK strap shortened, same extraction for both. |
| compare.clkq_rise_ps | < 243.6 ps | 254.3 ps | three-NMOS write stack into XB, output inverter at _1 drive. Plan: wider stack, smaller storage load on XB. |
| compare.clkq_fall_ps | < 249.3 ps | 414 ps | Q falls when XB rises through the weak 0.22 um keeper PMOS (the write only pulls X down). Plan: an output stage that is pulled by the actively written node on both edges. |
