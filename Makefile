# snare-band: the whole PA at transistor level, its benches and its sign-off.
# `signoff` (on PATH) is the project's sign-off command; only SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff lock clean

# The main bench at the typical corner: the whole circuit from zero supply, a 4 GHz burst.
sim:
	signoff sim signoff/snare_band.toml main --corner tt

# The measurement code's tests, then every configuration, whole.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest

signoff:
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

lock:
	signoff lock

clean:
	rm -rf build
