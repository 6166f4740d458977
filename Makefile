# ----------------------------------------------------------------------
# Makefile   build, benches and sign-off of stepfir
# ----------------------------------------------------------------------

CONFIG   := signoff/stepfir.toml
SIM      := signoff sim $(CONFIG)
PYTHON   := python3
STIM     := build/stim/prbs.inc
RECORDS  := doc/records

.PHONY: all stimuli test check chain idle skew200 line spectrum clean

all: chain

# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------
stimuli: $(STIM)

$(STIM): stepfir/stimuli.py stepfir/patterns.py stepfir/dsm.py
	$(PYTHON) -m stepfir.stimuli build/stim

# ----------------------------------------------------------------------
# Main job: the whole chain at typical
# ----------------------------------------------------------------------
chain: stimuli
	@for bench in prbs fs4 notch dsm; do $(SIM) $$bench --corner tt || exit 1; done
	@$(PYTHON) scripts/table.py build/signoff/stepfir.sim.*/spec/values.csv

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: stimuli test
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  $(PYTHON) scripts/cputime.py build/signoff/$$(basename $$config .toml); \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------
# Recorded runs of the design review
# ----------------------------------------------------------------------
idle: stimuli
	( echo "# make idle, $$(date -u +%F), schematic"; \
	  $(SIM) idle --corner ff_cold ) | tee $(RECORDS)/idle.txt

skew200: stimuli
	( echo "# make skew200, $$(date -u +%F), schematic"; \
	  $(SIM) skew --corner tt --samples 200 --out build/dev/skew200 ) | tee $(RECORDS)/skew200.txt

line:
	( echo "# make line, $$(date -u +%F), schematic"; \
	  $(SIM) line --corner tt,ff_cold ) | tee $(RECORDS)/line.txt

spectrum:
	@echo "make spectrum: the model is not built yet, see signoff/pending" >&2; exit 1

clean:
	rm -rf build/signoff build/stim
