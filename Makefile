# wordlatch: `make lib` builds every cell's views on the installed kit; `make test` runs the tests.
# Each stage is one target and one Tcl script under flow/; outputs go to build/ (ignored by git).
CELLS   := $(notdir $(patsubst %/cell.tcl,%,$(wildcard cells/*/cell.tcl)))
# the characterised corners of the spec (spec/corners.tcl: characterised)
CORNERS := $(shell echo 'source spec/corners.tcl; puts [dict get $$spec characterised]' | tclsh)
TCL     := tclsh
# $(call timed,COMMANDS): runs a stage's recipe under GNU time (Debian package `time`; .ci/run
# installs it) and prints `stage <target>: W s wall, C s CPU` when it ends, C = user + system of the
# recipe and all its children; the recipe's exit code is kept. Without /usr/bin/time it runs untimed.
# COMMANDS are echoed by the macro (recipes use @) and go inside '...': no single quote, no comma.
timed = printf '%s\n' '$(1)'; if [ -x /usr/bin/time ]; then f=$$(mktemp); /usr/bin/time -f '%e %U %S' -o "$$f" sh -c '$(1)'; rc=$$?; \
	tail -n 1 "$$f" | awk '{ printf "stage $@: %.1f s wall, %.1f s CPU\n", $$1, $$2 + $$3 }'; rm -f "$$f"; \
	(exit $$rc); else $(1); fi

.PHONY: lib test kitcheck export char views promote compare block clean

lib: kitcheck export char views

# stops with `nokit` when PDK_ROOT does not hold the kit
kitcheck:
	@$(call timed,$(TCL) flow/kitcheck.tcl)

# Magic: GDS, LEF, LVS netlist and parasitic (R, C) netlist of each cell
export: kitcheck
	@$(call timed,$(TCL) flow/export.tcl $(CELLS))

# independent ngspice sessions per cell and corner (delay rows, setup and hold kinds, pulse width,
# D charge, leakage), as many at once as nproc, on the parasitic netlist
char: export
	@$(call timed,$(TCL) flow/char/char.tcl --corners "$(CORNERS)" $(CELLS))

# Liberty per corner, Verilog with specify from the Liberty, one datasheet per cell
views: char
	@$(call timed,$(TCL) flow/liberty.tcl --corners "$(CORNERS)" $(CELLS) && \
		$(TCL) flow/verilog.tcl $(CELLS) && $(TCL) flow/datasheet.tcl $(CELLS))

# copy regenerated LEF, Liberty, Verilog and datasheets over the committed views/ (reviewed in the diff)
promote: views
	$(TCL) flow/promote.tcl

# the comparison with the kit register (build/compare/compare.md); exit 1 = a check failed with
# the report written (the tests say which), so the tests still run; any other failure stops
compare: export
	@$(call timed,$(TCL) flow/compare.tcl --corner typ --run_dir build/compare || [ $$? -eq 1 ])

# the sr8 block through Yosys + OpenROAD, timing and sign-off
block: lib
	$(TCL) flow/block.tcl sr8

# the runner's count line is printed again after the stage's timing line: `make test` ends with it
test: lib compare
	@$(call timed,$(TCL) tests/run.tcl); rc=$$?; \
		c="$${WL_BUILD:-build}/tests/count"; [ ! -f "$$c" ] || cat "$$c"; exit $$rc

clean:
	rm -rf build
