# ------------------------------------------------------------------------------
# Makefile: simulation, layout, tests and sign-off of snare-band
# ------------------------------------------------------------------------------
# `signoff` (on PATH) is the project's sign-off command; only SIGNOFF PASS is signed off.

PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
OSDI    := build/model/snare_band.osdi
RUNS    := build/signoff/snare_band.sim
COMPRESSION ?= results/compression_sweep.csv
CROSSINGS_RUN := signoff run crossings/crossings.toml --only spec

.PHONY: sim test pytest signoff lock layout lef model sweep touchstone startup wake datasheet readme crossings p1db png clean

# The main bench at the typical corner: the whole circuit from zero supply, a 4 GHz burst.
sim: layout
	signoff sim signoff/snare_band.toml main --corner tt

# The measurement code's tests, then every configuration, whole, on a GDS built from source.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest

signoff: layout model lef
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

lock:
	signoff lock

# The core's GDS from its Magic script. Batch Magic exits 0 after a Tcl error
# and waits at its prompt when stdin is a terminal: remove the old GDS, give
# Magic no input, and check that a new one was written.
layout: build/gds/snare_core.gds

build/gds/snare_core.gds: layout/snare_core.tcl $(wildcard layout/parts/*.tcl)
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/snare_core.tcl </dev/null >build/gds/snare_core.log 2>&1 \
		|| { tail -5 build/gds/snare_core.log; exit 1; }
	@test -s $@ || { tail -5 build/gds/snare_core.log; echo "make layout: Magic wrote no $@"; exit 1; }
	@grep '^snare_core:' build/gds/snare_core.log

# The core's LEF abstract, read back from its GDS; -hide covers the inner metal
# with obstructions. The GDS brings the pins back as bare labels: readspice
# makes the schematic's ports of them again, in its order. Batch Magic as for
# the layout.
lef: build/lef/snare_core.lef

build/lef/snare_core.lef: build/gds/snare_core.gds ip/snare_core.spice
	@mkdir -p $(@D)
	@rm -f $@
	printf '%s\n' 'gds read $<' 'load snare_core' 'readspice ip/snare_core.spice' 'lef write $@ -hide' \
		'quit -noprompt' >build/lef/snare_core.tcl
	magic -dnull -noconsole -rcfile $(MAGIC_RC) build/lef/snare_core.tcl </dev/null >build/lef/snare_core.log 2>&1 \
		|| { tail -5 build/lef/snare_core.log; exit 1; }
	@test -s $@ || { tail -5 build/lef/snare_core.log; echo "make lef: Magic wrote no $@"; exit 1; }

# The Verilog-A model, compiled by OpenVAF for ngspice's OSDI loader
model: $(OSDI)

$(OSDI): model/snare_band.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The layout picture for the datasheet (committed)
png: build/gds/snare_core.gds layout/png.py
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/png.py build/gds/snare_core.gds doc/img/layout.png

# ---- corner runs: the sweep, Touchstone views and the datasheet ------------
# One run of bench $(1) at $$corner, its output in $(2)/sim_$$corner.log. signoff sim
# exits 1 for a missed row too, even one that the sign-off judges at tt alone (power):
# only an exit above 1, or no figure line (signoff prints the error in its place),
# stops the loop.
define simulate
command="signoff sim signoff/snare_band.toml $(1) --corner $$corner --samples 0"; \
echo "== $$command"; \
status=0; $$command >$(2)/sim_$$corner.log 2>&1 || status=$$?; \
if [ $$status -gt 1 ] || ! grep -q "^$(1) $$corner: [a-z][a-z0-9_]*=" $(2)/sim_$$corner.log; then \
	cat $(2)/sim_$$corner.log; echo "make $@: $(1) at $$corner gave no figures"; exit 1; fi
endef

# Compression and PAE on the model, 3.1-4.8 GHz every 100 MHz, five corners;
# each corner's fit comes from its own block runs (the sweep bench).
sweep: layout model
	@rm -rf build/sweep && mkdir -p build/sweep results
	@set -e; for corner in $(CORNERS); do \
		$(call simulate,sweep,build/sweep); \
	done
	$(PYTHON) benches/model.py --join build/sweep results/compression_sweep.csv --corners "$(CORNERS)"

# The transistors at their output 1-dB compression point at 4 GHz, five corners:
# the peak Vds there is information for the datasheet, gated by no row.
p1db: layout
	@rm -rf build/p1db && mkdir -p build/p1db results
	@set -e; for corner in $(CORNERS); do \
		$(call simulate,p1db,build/p1db); \
	done
	$(PYTHON) benches/comp.py --join build/p1db results/p1db.csv --corners "$(CORNERS)"

# Every signoff sim empties the bench's run folder, so each corner is converted or
# copied at once. The set is written aside and moved in whole: a failed run leaves none.
touchstone: layout
	@rm -rf build/touchstone build/touchstone.part && mkdir -p build/touchstone.part
	@set -e; for corner in $(CORNERS); do \
		$(call simulate,sp,build/touchstone.part); \
		$(PYTHON) -m rfmeas touchstone $(RUNS).sp/spec/sp/$$corner \
			build/touchstone.part/snare_band_$$corner.s2p --corner $$corner --command "$$command"; \
	done
	@mv build/touchstone.part build/touchstone

# Bench $(1)'s $(1).dat at each corner, as build/$(1)/$(1)_<corner>.dat
define traces
@rm -rf build/$(1) build/$(1).part && mkdir -p build/$(1).part
@set -e; for corner in $(CORNERS); do \
	$(call simulate,$(1),build/$(1).part); \
	cp $(RUNS).$(1)/spec/$(1)/$$corner/$(1).dat build/$(1).part/$(1)_$$corner.dat; \
done
@mv build/$(1).part build/$(1)
endef

startup: layout
	$(call traces,startup)

wake: layout
	$(call traces,wake)

# The datasheet's plots in doc/img and its tables in doc/tables.rst (committed), from
# the runs above, the sweep and the last `make test`; the plots need matplotlib
datasheet: touchstone startup wake
	$(PYTHON) doc/plots.py --touchstone build/touchstone --startup build/startup --wake build/wake \
		--compression $(COMPRESSION) --out doc/img
	$(PYTHON) doc/tables.py --out doc/tables.rst --readme README.md

# The README's table of results (committed), from the last `make test`
readme:
	$(PYTHON) doc/tables.py --readme README.md

# ---- corner crossings: every row at ten corners, outside CI -----------------
# crossings/crossings.toml adds the five crossings to the sign-off corners. signoff
# exits 1 when a row misses, and the misses are what the table records: only an
# exit above 1 stops here. Each run empties its folder first, so the table is read
# from this run alone.
crossings: layout model
	@status=0; $(CROSSINGS_RUN) || status=$$?; \
	if [ $$status -gt 1 ]; then echo "make crossings: signoff exited with $$status"; exit 1; fi
	$(PYTHON) doc/crossings.py --config crossings/crossings.toml \
		--values build/signoff/crossings/spec/values.csv --command "$(CROSSINGS_RUN)" --out results/crossings.csv

clean:
	rm -rf build
