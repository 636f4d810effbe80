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

# SIZING SCRIPTS
size: tables
	$(PYTHON) gmid/size_comparator.py
	$(PYTHON) gmid/size_divider.py || test $$? -eq 3
	$(PYTHON) gmid/size_bias.py
	$(PYTHON) gmid/size_timer.py
	$(PYTHON) gmid/size_buffer.py

# DRAWN CELLS
layout: | $(REQUIREMENTS)
	$(PYTHON) layout/comparator.py
	$(PYTHON) layout/divider.py

# EVERY BENCH AT THE TYPICAL CORNER
tt: layout
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS); done

# SIGN-OFF OF EVERY CONFIGURATION, AND TESTS
signoff: size layout
	@set -e; for config in $(CONFIGS); do signoff run $$config -j $(JOBS); done

check: | $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

plots: | $(REQUIREMENTS)
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/comparator.py --plot doc/comparator_layout.png
	$(PYTHON) layout/divider.py --plot doc/divider_layout.png

clean:
	rm -rf build
