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

`.ci/run` installs what is missing, checks the tools and runs that test command.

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
