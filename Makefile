# ----------------------------------------------------------------------
# Makefile   build, benches and sign-off of stepfir
# ----------------------------------------------------------------------

CONFIG   := signoff/stepfir.toml
SIM      := signoff sim $(CONFIG)
VENV     := build/venv
PYTHON   := python3
STIM     := build/stim/prbs.inc
RECORDS  := doc/records
CHAIN    := prbs fs4 notch dsm
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := build/layout/retime_ff.gds build/layout/driver.gds
MERGED   := build/merged/driver.spice

.PHONY: all stimuli layout plots test check chain idle skew200 line crossed spectrum sndr_long jitter uncharged clean

# benches call python3 from the path, so the environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: chain

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------
# pydsm compiles against cblas.h, which only Debian's libopenblas-dev ships
$(VENV)/bin/python: requirements.txt
	@echo '#include <cblas.h>' | cpp > /dev/null 2>&1 || \
	  { echo "make: pydsm needs cblas.h; run 'apt-get install libopenblas-dev' first" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------
stimuli: $(STIM)

$(STIM): $(VENV)/bin/python stepfir/stimuli.py stepfir/patterns.py stepfir/dsm.py
	$(PYTHON) -m stepfir.stimuli build/stim

# ----------------------------------------------------------------------
# Layouts, drawn by Magic from the kit's device generators
# ----------------------------------------------------------------------
layout: $(LAYOUTS) $(MERGED)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.$*.log 2>&1 || \
	  { cat build/layout.$*.log; exit 1; }
	@test -s $@ || { echo "make: $< wrote no $@" >&2; exit 1; }

# pictures of the drawn blocks (KLayout's Python module) and of the
# chain's prbs and fs4 runs at typical, committed in doc/plots
plots: $(LAYOUTS) $(MERGED) stimuli
	for cell in retime_ff driver; do \
	  $${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done
	$(SIM) prbs --corner tt --out build/plots/prbs
	$(SIM) fs4 --corner tt --out build/plots/fs4
	$(SIM) combiner_ac --corner tt,ss_hot,ss_cold,ff_cold --out build/plots/combiner_ac
	$(PYTHON) scripts/plots.py --prbs build/plots/prbs/spec/prbs/tt/prbs.txt \
	  --fs4 build/plots/fs4/spec/fs4/tt/fs4.txt --combiner build/plots/combiner_ac/spec/combiner_ac \
	  --run "make plots, tt, extracted"

# the chain simulates the driver with its parallel fingers merged
$(MERGED): build/layout/driver.gds scripts/merge_fingers.py cells/driver.spice
	signoff extract signoff/driver.toml driver
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/driver.spice $@

# ----------------------------------------------------------------------
# Main job: the whole chain at typical
# ----------------------------------------------------------------------
chain: stimuli layout
	@for bench in $(CHAIN); do $(SIM) $$bench --corner tt || exit 1; done
	@cat $(foreach bench,$(CHAIN),build/signoff/stepfir.sim.$(bench)/spec/table.md)

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

# The configurations and pytest run side by side, each into its own log,
# which is printed once all have ended. The chain's configuration takes
# every core; the drawn blocks' configurations take one each, and end
# long before the chain does, so the machine is never held at twice its
# cores. Each log closes with the configuration's CPU time, children
# included, and the analysis time (elapsed) of each ngspice deck.
CORES    := $(shell nproc)
CHAINCFG := stepfir

check: stimuli layout $(VENV)/bin/python
	@mkdir -p build/check; status=0; pids=""; \
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	( /usr/bin/time -f "== CPU time of pytest: %U s user, %S s system, wall %e s" \
	    $(PYTHON) -m pytest -q tests ) > build/check/pytest.log 2>&1 & pids="$$!"; \
	for config in $$configs; do \
	  name=$$(basename $$config .toml); jobs=1; \
	  if [ $$name = $(CHAINCFG) ]; then jobs=$(CORES); fi; \
	  echo "== signoff run $$config started, $$jobs cores"; \
	  ( start=$$(date +%s); code=0; \
	    echo "== signoff run $$config"; \
	    /usr/bin/time -f "== CPU time of $$config: %U s user, %S s system, wall %e s" \
	      signoff run -j $$jobs $$config || code=1; \
	    echo "== wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	    $(PYTHON) scripts/cputime.py build/signoff/$$name; \
	    exit $$code ) > build/check/$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== pytest"; cat build/check/pytest.log; \
	for config in $$configs; do cat build/check/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------
# Recorded runs of the design review
# ----------------------------------------------------------------------
idle: stimuli
	( echo "# make idle, $$(date -u +%F), schematics with the drawn blocks extracted"; \
	  $(SIM) idle --corner ff_cold ) | tee $(RECORDS)/idle.txt

skew200: stimuli
	( echo "# make skew200, $$(date -u +%F), schematic"; \
	  $(SIM) skew --corner tt --samples 200 --out build/dev/skew200 ) | tee $(RECORDS)/skew200.txt

line: $(VENV)/bin/python
	( echo "# make line, $$(date -u +%F), schematic"; \
	  $(SIM) line --corner tt,ff_cold ) | tee $(RECORDS)/line.txt

crossed: stimuli layout
	bash scripts/crossed.sh build/crossed

# retime clock jitter from .noise at the trip point, and its SNDR cost
jitter: layout
	( echo "# make jitter, $$(date -u +%F), schematics with the drawn retime flops extracted"; \
	  for corner in tt ss_hot; do $(SIM) jitter --corner $$corner --out build/jitter/$$corner; done ) | tee $(RECORDS)/jitter.txt

# the delta-sigma stream and PRBS7 at ff_cold with the DC blocks starting
# uncharged, for the coil pins' clamp rule and the MIM voltage
uncharged: stimuli layout
	@mkdir -p build/uncharged
	for bench in dsm prbs; do \
	  ( $(SIM) $$bench --corner ff_cold --at block_start=0 --out build/uncharged/$$bench; \
	    echo "$$bench exit status $$?" ) > build/uncharged/$$bench.log 2>&1 & \
	done; wait
	( echo "# make uncharged, $$(date -u +%F), schematics with the drawn blocks extracted"; \
	  cat build/uncharged/dsm.log build/uncharged/prbs.log ) | tee $(RECORDS)/uncharged.txt

# Long model records. The model bench fits the drawn blocks at every
# corner, then scripts/spectrum.py runs the model on those fits.
spectrum: stimuli layout
	$(SIM) model --corner tt,ss_hot,ss_cold,ff_cold --out build/spectrum/sim
	( echo "# make spectrum, $$(date -u +%F), model fitted to the extracted retime flop and driver"; \
	  $(PYTHON) scripts/spectrum.py build/spectrum/sim/spec/model --run "make spectrum" ) | tee $(RECORDS)/spectrum.txt

# Long transistor records of the in-band SNDR, outside make check: the
# whole chain on one circular 2048-sample period of the delta-sigma
# stream, and the model on the same stream, fitted at the same corner in
# the same run (the fit decks and the chain's fs/4 run of the model bench).
# Every pair of corner and sign set runs on its own core, side by side,
# into its own folder, and adds its block to the record under SNDR_LABEL
# with its CPU time, failures too.
#
# CORNERS takes commas. SIGNS takes sets of three digits, tap 0 first
# (SIGNS="000 011"). Digit k set drives pin sign<k> high, the harness's
# s<k> = 1, which makes tap k negative: the model's signs[k] = -1, and
# the model's own +signs string, tap 2 first, reads it reversed.
# SNDR_TRIAL, for trials of the plumbing only, shortens the period to
# that many samples (a multiple of 512), and its blocks go to a record
# under SNDR_OUT rather than the committed one.
CORNERS    ?= tt,ss_hot,ss_cold,ff_cold
SIGNS      ?= 000
SNDR_LABEL ?= $(shell git rev-parse --short HEAD)
SNDR_OUT   ?= build/sndr_long
SNDR_TRIAL ?=
SNDR_RECORD = $(if $(SNDR_TRIAL),$(SNDR_OUT)/trial.txt,$(RECORDS)/sndr_long.txt)

sndr_long: stimuli layout
	@mkdir -p $(SNDR_OUT); status=0; pids=""; \
	for corner in $$(echo "$(CORNERS)" | tr ',' ' '); do \
	  for signs in $(SIGNS); do \
	    bash scripts/sndr_long.sh $$corner $$signs "$(SNDR_LABEL)" $(SNDR_OUT) $(SNDR_RECORD) $(SNDR_TRIAL) & \
	    pids="$$pids $$!"; \
	  done; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; exit $$status

clean:
	rm -rf build/signoff build/stim build/layout build/extracted build/merged build/spectrum build/plots build/model
