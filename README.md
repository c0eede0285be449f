# wordlatch

Standard cells for the open IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`) at 1.2 V: low-clock-power
registers for the register-exchange survivor memory of a Viterbi decoder, where registers and 4:1
muxes are nearly all the area and the clock is most of the energy. Two published pulsed latches are
ported to SG13G2 — the low-swing static edge-triggered latch "type 2" (diode-connected NMOS footer
under its clock inverter chain) and the DCVSPG pulsed latch with a shared low-swing pulse generator —
and built into pitch-matched slices. The reference papers are in `../shared/seeds` (its `INDEX.md`
lists them); the type-2 latch is `000_*.txt`, section III-B, Fig. 4(c) and Table I.

A cell counts only when it is clean in the kit's DRC and LVS, works after extraction, abuts kit rows
and itself, and routes in a real block; it is then compared with the kit's own cells on area, delay
and energy by our own benches. Figures not yet met are listed in [OPEN-FIGURES.md](OPEN-FIGURES.md).

## Cells

| cell | what | status |
|---|---|---|
| wl_etl2_1 | low-swing static edge-triggered latch, type 2 (D, CLK -> Q) | spine: DRC, LVS, extraction, characterisation, sr8 block |

## On a fresh machine

Needs the machine image's tools (Magic 8.3, netgen, ngspice 45, KLayout with its Python module in
`$PYTHON_EXE`, OpenROAD + ORFS in `$FLOW_HOME`, Yosys, Icarus) and the kit in `$PDK_ROOT`.
Without the kit every command stops with a message that says `nokit`.

Build the library (every cell's GDS, LEF, netlists, Liberty at typ and slow, Verilog, datasheets,
all under `build/`):

<!-- build command -->

    make lib

Run the tests (builds first when needed; ends with `N passed, N failed`):

<!-- test command -->

    make test

`.ci/run` installs what is missing, checks the tools and runs that test command. On this 8-core
machine `make lib` takes about 12 minutes (two characterisation sessions, one per corner, side by
side) and the tests about 6 more; the whole CI run took 18 minutes (1075 s) on a clean clone.

## What each produces

- `make lib`: `build/cells/<cell>/` GDS, LEF, LVS netlist, parasitic (R, C) netlist;
  `build/cells/<cell>/char/<corner>.json` characterisation; `build/lib/wordlatch_<corner>.lib`;
  `build/verilog/wordlatch.v` (model with a specify block from the Liberty); `build/datasheets/`.
- `make promote`: copies the regenerated LEF, Liberty, Verilog and datasheets over `views/` (the
  committed views; the tests hold the committed copies to the regenerated ones).
- `make block`: the `sr8` block (8-stage shift register of wl_etl2_1) through Yosys and OpenROAD,
  timing at typ and slow, DRC and LVS of the merged GDS, under `build/block/`.
- `make test`: DRC of the cell and of abutment arrays with kit cells, LVS (netgen and the kit's
  KLayout deck), post-layout function, low swing, Liberty and LEF against the committed views,
  an independent re-simulation bench, the sr8 block, the not-a-kit-cell XOR, the spec test, damaged
  copies that each gate must catch, just-past-limit cases, `nokit`, and the comparison with
  sg13g2_dfrbpq_1. It prints OPEN-FIGURES.md and the closing count.

## The tests (`tests/t_*.tcl`, run four files at a time)

| file | gate | damaged copies and just-past cases that must fail |
|---|---|---|
| t_01_nokit | build and tests stop with `nokit` on a missing or unknown kit | PDK_ROOT empty, a fake kit, unset |
| t_10_drc_cell | run_drc.py (no density, extra rules on) reports 0 items on the cell | a Metal1 gap 0.01 um under M1.b (exactly one item); `--max` one below the count |
| t_11_lvs_cell | netgen and the kit's KLayout deck both match the hand-written CDL | only contact of a node removed, D and CLK labels swapped, CKD cut, one W off by 0.01 um |
| t_12_abut | 0 items on arrays built outside Magic: the cell tiled, rows mirrored, kit cells on both sides and across both rails | a kit tie contact 0.01 um inside Cnt.b; our cell moved 0.01 um |
| t_13_notkit | XOR of Activ, GatPoly, Metal1 against every kit cell in 8 orientations finds no equal or near-equal cell | kit cells renamed and turned; a one-shape 5 nm look-alike |
| t_14_lef | committed LEF equals the regenerated one; pins inside their shapes and on the template tracks | a pin moved 0.5 um and 0.01 um off its shape; a number changed; SIZE off the site grid |
| t_15_libcheck | each committed Liberty figure within 1 % or 0.5 ps of the regenerated one; OpenSTA reads it cleanly | CLK->Q halved, hold halved, figures 1.1 % high and low (0.9 % passes), an arc removed |
| t_20_func | ngspice on the parasitic netlist equals the Verilog model in Icarus for 64 seeded cycles, typ and slow | one expected sample flipped; 63 cycles |
| t_21_swing | the low-swing node's swing stays under the datasheet bound, typ and slow | bound 10 mV under the measurement; the footer diode bridged (swing and function) |
| t_30_char | Liberty has the spec's indices, units and worst-case capacitances; Verilog compiles | broken groups, an index 0.1 % off, a negative delay |
| t_40_resim | a second bench (buffer-driven, its own measurements) agrees with every Liberty entry type | delay x2 and x0.5, rise/fall swapped, setup/hold swapped, hold halved, min taken for max, CLK->Q 5.5 % off (4.5 % passes) |
| t_41_compare | the comparison bench reproduces the kit register's known figures; OPEN-FIGURES.md lists exactly the figures not yet beaten | a missing row, a row for a beaten figure |
| t_50_block | sr8 routes; setup and hold met at typ and slow with the spec SDC, derates and OpenRCX rules; merged GDS has 0 DRC items and matches LVS | timing 5 ps past zero, a Metal1 sliver, two nets swapped, a port label removed |
| t_51_spec | the SDC, derates, limits, corner-to-RC pairs and Liberty names in the flow equal the spec | each value kind changed once |

## Where things are

| path | holds |
|---|---|
| `spec/template.tcl` | the written cell template (height, site, rails, wells, ties, pin tracks) |
| `spec/corners.tcl` | corners, block SDC, derates, limits, Liberty indices |
| `cells/<cell>/` | source `.mag`, hand-written `.cdl`, `cell.tcl` (pins, function, arcs) |
| `flow/` | one Tcl script per flow stage or check (KLayout Python where KLayout needs it) |
| `flow/lib/wl.tcl` | shared helpers: paths, the kit check, spec access, tool runs |
| `block/sr8/` | the block's Verilog, ORFS config and SDC |
| `views/` | committed LEF, Liberty, Verilog, datasheets |
| `tests/` | `t_*.tcl` test files, `cases/` inputs we write, `fixtures/` inputs from elsewhere |
| `OPEN-FIGURES.md` | each target not met yet, with today's value |
