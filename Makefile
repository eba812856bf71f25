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

.PHONY: sim test pytest signoff lock layout model sweep png clean

# The main bench at the typical corner: the whole circuit from zero supply, a 4 GHz burst.
sim: layout
	signoff sim signoff/snare_band.toml main --corner tt

# The measurement code's tests, then every configuration, whole, on a GDS built from source.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest

signoff: layout model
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

# The Verilog-A model, compiled by OpenVAF for ngspice's OSDI loader
model: $(OSDI)

$(OSDI): model/snare_band.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Compression and PAE on the model, 3.1-4.8 GHz every 100 MHz, five corners;
# each corner's fit comes from its own block runs (the sweep bench).
sweep: layout model
	@rm -rf build/sweep
	@set -e; for corner in $(CORNERS); do \
		signoff sim signoff/snare_band.toml sweep --corner $$corner | tee build/sweep.$$corner.log; \
	done
	@mkdir -p results
	$(PYTHON) benches/model.py --join build/sweep results/compression_sweep.csv --corners "$(CORNERS)"

# The layout picture for the datasheet (committed)
png: build/gds/snare_core.gds layout/png.py
	@mkdir -p doc/img
	$(PYTHON_EXE) layout/png.py build/gds/snare_core.gds doc/img/layout.png

clean:
	rm -rf build
