# ENSIGN-DRIVE: the main job (`make`) is the whole sign-off run and its table;
# `make test` is what CI runs: the pytest cases, then the same run.
CONFIG  := signoff/ensign_drive.toml
CORE_CONFIG := signoff/ed_core.toml
TABLE   := build/signoff/ensign_drive/spec/table.md
LAYOUT  := build/layout/ed_core.gds
# the Python that has KLayout's module (klayout.db)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
VENV    := build/venv
PYTEST  := $(VENV)/bin/python -m pytest

.PHONY: all signoff layout layout-picture test pytest venv accuracy psrr-mismatch offset-200 noise-table crossings crossing-runs \
        results-table datasheet clean

all: signoff

# The drawn core, from its script (the GDS is built, never committed)
layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py $(LAYOUT)

# The layout's picture in the documents (doc/ed_core_layout.png), drawn from the GDS just built
layout-picture: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(LAYOUT) doc/ed_core_layout.png

# The whole sign-off run, after the layout is built from source: first the drawn core's own
# configuration (DRC, LVS, extraction, its row, its layout fault), then the buffer's: every
# bench at every corner on the extracted core, the offset samples, the planted fault. Each
# verdict is the last line of its run; only SIGNOFF PASS is signed off. The pending list is
# printed first, whole: a run names only the pending items that fail in it.
signoff: layout venv
	@echo "make: signoff/pending, every item not met or not built:"
	@cat signoff/pending
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	@test -f $(TABLE) || { echo "make: the run left no $(TABLE)"; exit 1; }
	@cat $(TABLE)

# pytest, and the model's numpy and the datasheet's matplotlib, live in a virtual environment
# of the build folder, so CI needs no HOME; the model bench runs on its Python
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check pytest==8.3.4 numpy==2.2.1 matplotlib==3.10.0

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

# Design review R29: the noise at OUT by contributor at tt, on the IP built of its schematic
# parts (noise_parts; the drawn core's devices are renumbered, so the sign-off's noise bench
# prints the total alone)
noise-table:
	signoff sim $(CONFIG) noise_parts --corner tt

# A longer run than CI's (architecture, verification plan; design review R13); its results
# are quoted, failures too, in the design review table with the date of the run.
offset-200:
	signoff sim $(CONFIG) offset --corner tt --samples 200

# The crossings: the block benches, settle and stability at four corners that the five of
# the locked limits miss, once each, outside CI. Each run has its own --out folder, because
# signoff sim's default (build/signoff/NAME.sim.BENCH) is shared by the corners of a bench and
# emptied by each run. At most CROSS_JOBS runs at once; -k lets every run finish, and the
# target fails if any signoff sim fails (a crash or a missed row). Printouts: build/crossings/*.log
CROSS_CONFIG  := crossings/ensign_drive.crossings.toml
CROSS_DIR     := build/crossings
CROSS_CORNERS := ff_hot_lowv ss_cold_highv ss_cold_rclow ff_hot_rchigh
CROSS_BENCHES := blk_bias blk_input blk_output blk_trim settle stability
CROSS_JOBS    ?= 3
CROSS_RUNS    := $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),crossing/$(bench)@$(corner)))

crossings:
	rm -rf $(CROSS_DIR)
	@mkdir -p $(CROSS_DIR)
	@$(MAKE) --no-print-directory -k -j$(CROSS_JOBS) --output-sync=target crossing-runs; status=$$?; \
	  echo "crossings: $(words $(CROSS_RUNS)) runs, printouts in $(CROSS_DIR)/BENCH.CORNER.log"; \
	  grep -H "missed\|rror" $(CROSS_DIR)/*.log; \
	  if [ $$status -ne 0 ]; then echo "crossings: FAILED, a run failed or missed a row"; fi; \
	  exit $$status

crossing-runs: $(CROSS_RUNS)

# run one bench at one crossing: crossing/BENCH@CORNER
.PHONY: $(CROSS_RUNS)
$(CROSS_RUNS): crossing/%:
	@bench=$(word 1,$(subst @, ,$*)); corner=$(word 2,$(subst @, ,$*)); \
	  log=$(CROSS_DIR)/$$bench.$$corner.log; \
	  echo "crossings: $$bench at $$corner"; \
	  if signoff sim -j 1 $(CROSS_CONFIG) $$bench --corner $$corner --out $(CROSS_DIR)/$$bench.$$corner \
	       > $$log 2>&1; then \
	    cat $$log; echo "crossings: $$bench at $$corner passed, see $$log"; \
	  else \
	    status=$$?; cat $$log; echo "crossings: $$bench at $$corner FAILED (exit $$status), see $$log"; \
	    exit 1; \
	  fi

# The README's table of results, laid out from the last whole sign-off run (`make` first).
results-table:
	python3 doc/results_table.py $(dir $(TABLE)) $$(git rev-parse --short HEAD) $$(date -u +%F)

# The datasheet's plots (doc/fig_*.png) at tt on the extracted core: the plot benches of
# doc/datasheet.toml one after another, then the model's long records (its command bench
# model_records), then the offset samples, each in its own --out folder under DATASHEET_DIR
# with its printout beside it (BENCH.log); the commit and each command are recorded there, and
# doc/datasheet_plots.py draws the figures, each naming its run. To redraw from those folders
# without simulating: build/venv/bin/python doc/datasheet_plots.py --from build/datasheet
# (--figures model: only the model's two, from a folder that holds its run alone)
DATASHEET_DIR     := build/datasheet
DATASHEET_BENCHES := plot_step plot_loop_gain plot_psrr plot_supply_edge model_records
DATASHEET_OFFSET  := signoff sim $(CONFIG) offset --corner tt --samples 30 --out $(DATASHEET_DIR)/offset -j 2

datasheet: layout venv
	rm -rf $(DATASHEET_DIR)
	@mkdir -p $(DATASHEET_DIR)
	git rev-parse --short HEAD > $(DATASHEET_DIR)/commit
	git status --short > $(DATASHEET_DIR)/status
	@for bench in $(DATASHEET_BENCHES); do \
	  command="signoff sim doc/datasheet.toml $$bench --corner tt --out $(DATASHEET_DIR)/$$bench -j 1"; \
	  echo "$$command" | tee -a $(DATASHEET_DIR)/commands; \
	  $$command > $(DATASHEET_DIR)/$$bench.log 2>&1 || \
	    { cat $(DATASHEET_DIR)/$$bench.log; echo "datasheet: $$bench FAILED, see $(DATASHEET_DIR)/$$bench.log"; exit 1; }; \
	done
	@echo "$(DATASHEET_OFFSET)" | tee -a $(DATASHEET_DIR)/commands
	@$(DATASHEET_OFFSET) > $(DATASHEET_DIR)/offset.log 2>&1 || \
	  { cat $(DATASHEET_DIR)/offset.log; echo "datasheet: offset FAILED, see $(DATASHEET_DIR)/offset.log"; exit 1; }
	$(VENV)/bin/python doc/datasheet_plots.py --from $(DATASHEET_DIR) --out doc

clean:
	rm -rf build
