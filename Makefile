# ENSIGN-DRIVE: the main job (`make`) is the whole sign-off run and its table;
# `make test` is what CI runs: the pytest cases of the trim procedure, then the same run.
CONFIG  := signoff/ensign_drive.toml
TABLE   := build/signoff/ensign_drive/spec/table.md
VENV    := build/venv
PYTEST  := $(VENV)/bin/python -m pytest

.PHONY: all signoff test pytest venv accuracy psrr-mismatch offset-200 results-table clean

all: signoff

# The whole sign-off run: every bench at every corner, the offset samples, the planted fault.
# Its verdict is its last line; only SIGNOFF PASS is signed off.
signoff:
	signoff run $(CONFIG)
	@test -f $(TABLE) || { echo "make: the run left no $(TABLE)"; exit 1; }
	@cat $(TABLE)

# pytest lives in a virtual environment of the build folder, so CI needs no HOME
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest==8.3.4

venv: $(VENV)/bin/python

pytest: $(VENV)/bin/python
	$(PYTEST) -q tests

test: pytest signoff

# Design review R12: the settling time at tt with reltol and the time step halved, against the
# run's own; records both figures (the design notes quote them).
accuracy:
	signoff sim $(CONFIG) settle --corner tt
	python3 benches/accuracy.py build/signoff/ensign_drive.sim.settle/spec/settle/tt

# Design review R3: every figure of the psrr bench over the 30 samples at ss_cold, whose DC
# figures CI holds in rows psrr_vdd_dc_mismatch and psrr_vss_dc_mismatch.
psrr-mismatch:
	signoff sim $(CONFIG) psrr --corner ss_cold --samples 30

# A longer run than CI's (architecture, verification plan; design review R13); its results
# are quoted, failures too, in the design review table with the date of the run.
offset-200:
	signoff sim $(CONFIG) offset --corner tt --samples 200

# The README's table of results, laid out from the last whole sign-off run (`make` first).
results-table:
	python3 doc/results_table.py $(dir $(TABLE)) $$(git rev-parse --short HEAD) $$(date -u +%F)

clean:
	rm -rf build
