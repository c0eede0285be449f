# wordlatch: `make lib` builds every cell's views on the installed kit; `make test` runs the tests.
# Each stage is one target and one Tcl script under flow/; outputs go to build/ (ignored by git).
CELLS   := $(notdir $(patsubst %/cell.tcl,%,$(wildcard cells/*/cell.tcl)))
# the characterised corners of the spec (spec/corners.tcl: characterised)
CORNERS := $(shell echo 'source spec/corners.tcl; puts [dict get $$spec characterised]' | tclsh)
TCL     := tclsh

.PHONY: lib test kitcheck export char views promote compare block clean

lib: kitcheck export char views

# stops with `nokit` when PDK_ROOT does not hold the kit
kitcheck:
	@$(TCL) flow/kitcheck.tcl

# Magic: GDS, LEF, LVS netlist and parasitic (R, C) netlist of each cell
export: kitcheck
	$(TCL) flow/export.tcl $(CELLS)

# one ngspice session per cell and corner, on the parasitic netlist
char: export
	$(TCL) flow/char.tcl --corners "$(CORNERS)" $(CELLS)

# Liberty per corner, Verilog with specify from the Liberty, one datasheet per cell
views: char
	$(TCL) flow/liberty.tcl --corners "$(CORNERS)" $(CELLS)
	$(TCL) flow/verilog.tcl $(CELLS)
	$(TCL) flow/datasheet.tcl $(CELLS)

# copy regenerated LEF, Liberty, Verilog and datasheets over the committed views/ (reviewed in the diff)
promote: views
	$(TCL) flow/promote.tcl

# the comparison with the kit register (build/compare/compare.md); exit 1 = a check failed with
# the report written (the tests say which), so the tests still run; any other failure stops
compare: export
	$(TCL) flow/compare.tcl --corner typ --run_dir build/compare || [ $$? -eq 1 ]

# the sr8 block through Yosys + OpenROAD, timing and sign-off
block: lib
	$(TCL) flow/block.tcl sr8

test: lib compare
	$(TCL) tests/run.tcl

clean:
	rm -rf build
