PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG = signoff/wadrail.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = trip trim delay dip ramp idd startup loop cycle
TABLES = $(foreach device,nfet pfet,$(foreach corner,tt ss_cold ff_hot,build/gmid/$(device)_$(corner).npz))
REQUIREMENTS = build/requirements.stamp

.PHONY: all requirements tables size layout tt signoff check plots clean

all: size

# PYTHON PACKAGES, ON FIRST USE
requirements: $(REQUIREMENTS)

$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	mkdir -p $(@D) && touch $@

# GM/ID TABLES
tables: $(TABLES)

$(TABLES) &: gmid/sweep.py gmid/kit.py | $(REQUIREMENTS)
	$(PYTHON) gmid/sweep.py --jobs $(JOBS)

# SIZING SCRIPTS AND THE COMPARATOR'S SIZING REPORT
# They run side by side, each into its own log, which is printed in order once all have ended.
# size_divider.py exits with 3 when it misses its settling goal, which signoff/pending lists.
SIZERS = size_comparator size_divider size_bias size_timer size_buffer comparator_report

size: tables
	@mkdir -p build/log; \
	for script in $(SIZERS); do \
	  ($(PYTHON) gmid/$$script.py > build/log/$$script.txt 2>&1; \
	   echo $$? > build/log/$$script.status) & \
	done; wait; status=0; \
	for script in $(SIZERS); do \
	  echo "$(PYTHON) gmid/$$script.py"; cat build/log/$$script.txt; \
	  code=$$(cat build/log/$$script.status); \
	  if [ $$code -ne 0 ] && ! [ $$script-$$code = size_divider-3 ]; then status=1; fi; \
	done; exit $$status

# DRAWN CELLS
layout: | $(REQUIREMENTS)
	$(PYTHON) layout/comparator.py
	$(PYTHON) layout/divider.py

# EVERY BENCH AT THE TYPICAL CORNER
tt: layout
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS); done

# SIGN-OFF OF EVERY CONFIGURATION, AND TESTS
# The drawn cells' configurations run beside the top one, each into its own log, which is
# printed once the top one has ended; any configuration that fails fails the target.
CELL_CONFIGS = $(filter-out $(CONFIG),$(CONFIGS))

signoff: size layout
	@mkdir -p build/log; pids=""; \
	for config in $(CELL_CONFIGS); do \
	  signoff run $$config -j $(JOBS) > build/log/$$(basename $$config .toml).txt 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELL_CONFIGS); do cat build/log/$$(basename $$config .toml).txt; done; \
	exit $$status

check: | $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

plots: | $(REQUIREMENTS)
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/comparator.py --plot doc/comparator_layout.png
	$(PYTHON) layout/divider.py --plot doc/divider_layout.png

clean:
	rm -rf build
