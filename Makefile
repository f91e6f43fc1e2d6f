# LUMTAS: the main job and its tests

MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GATES    := lt_inv_1 lt_inv_4 lt_nand2_1 lt_nand2_4 lt_nor2_1
# The steered sources and their phase generators (doc/source.md), written
# by `make schematic` into designs/tda_g16/.
SOURCE   := lt_phase_side lt_phase_b02 lt_bias lt_src_1 lt_src_4 lt_src_16 lt_src_64 lt_hold lt_cnode lt_side
# The matched parts of the core (doc/array.md), written by `make schematic` too.
ARRAY    := lt_array lt_cpair
# The gain encoder (doc/encoder.md), drawn by hand in xschem/encoder/.
ENCODER  := lt_encoder
# Cells whose guard rings `make rings` checks, as CELL:KIND: n for PMOS diffusion inside a ring
# of N+ taps, p for NMOS diffusion inside a ring of P+ taps.
RINGS    := lt_bias:p lt_lineload:p lt_array:n
CONFIGS  := signoff/cells.toml signoff/source.toml signoff/array.toml signoff/delay.toml signoff/tda.toml

.PHONY: all cells schematic layout rings merged gmid gmid-plots size centroid signoff test test-opoint unit pending clean

all: gmid size cells layout merged
	@bash tests/run.sh --no-unit $(CONFIGS)

# gm/ID tables (2 devices x 5 corners, each one ngspice run looping 3 temperatures and 5 L) and
# the Pelgrom fits of a fixed-seed pair Monte Carlo at tt_mm, under build/gmid/. Runs before
# anything that sizes. LUMTAS_JOBS sets how many ngspice runs go side by side (default: nproc).
gmid:
	tclsh bin/lumtas gmid
	tclsh bin/lumtas mismatch

# Sizes of the code-16 core from the tables: designs/tda_g16/sizes.tcl (committed; tests/size.test
# holds it equal to a fresh run).
size: gmid
	tclsh bin/lumtas size specs/tda_g16.tcl

# Common-centroid placement of both sides' source arrays: designs/tda_g16/placement.tcl (committed;
# tests/centroid.test holds it equal to a fresh run).
centroid:
	tclsh bin/lumtas centroid designs/tda_g16/sizes.tcl

# The plots of doc/gmid.md, from the tables: doc/gmid_nfet.png and doc/gmid_pfet.png.
gmid-plots: gmid
	gnuplot doc/gmid.gp

# The xschem schematics and symbols of the steered source's cells from the sizes:
# designs/tda_g16/*.sch and *.sym (committed; tests/schematic.test holds them equal to a fresh run).
schematic:
	tclsh bin/lumtas schematic designs/tda_g16/sizes.tcl

# xschem netlists of the gates and the steered source's cells, as subcircuits, into build/cells/.
cells:
	@bash xschem/netlist.sh build/cells $(GATES) $(SOURCE) $(ARRAY) $(ENCODER)

# Magic Tcl layouts of the gates on the row template and the cells drawn from them, a generator
# each: build/mag/*.mag and build/gds/*.gds. `make layout-NAME` runs lib/lumtas/layout/NAME.tcl
# alone, which the planted faults use to redraw only the cell they patch.
LAYOUTS  := gates phase source src side array cpair encoder
magic_run = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) lib/lumtas/layout/$(1).tcl </dev/null >> $(2) 2>&1 \
	|| { tail -40 $(2); echo "layout: magic failed, see $(2)"; exit 1; }
layout:
	@mkdir -p build
	@: > build/layout.log
	@for g in $(LAYOUTS); do echo "$(MAGIC) lib/lumtas/layout/$$g.tcl"; $(call magic_run,$$g,build/layout.log); done
	@grep -E "^(lt_|layout:)" build/layout.log

layout-%:
	@mkdir -p build
	@: > build/layout-$*.log
	$(call magic_run,$*,build/layout-$*.log)
	@grep -E "^(lt_|layout:)" build/layout-$*.log

# The guard-ring check on the GDS that `make layout` wrote, a line a cell.
rings:
	@tclsh lib/lumtas/layout/rings.tcl -magic $(MAGIC) -rcfile $(MAGICRC) $(RINGS)

# Our own extraction of lt_side with its parallel fingers merged (m=N), which the source benches
# simulate in about a sixth of the time of Magic's netlist: build/merged/lt_side.spice.
merged: cells layout
	signoff extract benches/source/extract.toml lt_side
	tclsh bin/lumtas merge build/extracted/lt_side.spice build/merged/lt_side.spice

signoff: cells layout merged
	@for c in $(CONFIGS); do signoff run $$c | tail -1; done

unit:
	tclsh tests/all.tcl

# Use case 2: the equation layer, the reader and `lumtas opoint`, with the ideal-core second
# simulation. A failure prints tcltest's '==== NAME FAILED' (e.g. opoint-gain FAILED).
test-opoint:
	tclsh tests/all.tcl -file "equations.test spec.test opoint.test"

pending:
	@cat signoff/pending

test: cells layout merged rings
	@bash tests/run.sh $(CONFIGS)

clean:
	rm -rf build
