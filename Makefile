PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG = signoff/wadrail.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES = trip trim delay dip ramp idd startup loop cycle drop between model testmode
TABLES = $(foreach device,nfet pfet,$(foreach corner,tt ss_cold ff_hot,build/gmid/$(device)_$(corner).npz))
REQUIREMENTS = build/requirements.stamp

.PHONY: all requirements tables size layout tt crossings logic flow signoff check plots clean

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

# JOBS SIDE BY SIDE
# $(call side_by_side,NAMES,COMMAND,ALLOWED) runs COMMAND, which reads $$name, for every
# NAME, each into its own log, and prints the logs in order once all have ended. Any exit but
# 0, or NAME-CODE listed in ALLOWED, fails the target.
define side_by_side
	@mkdir -p build/log; \
	for name in $(1); do \
	  ($(2) > build/log/$$name.txt 2>&1; echo $$? > build/log/$$name.status) & \
	done; wait; status=0; \
	for name in $(1); do \
	  echo "== $$name"; cat build/log/$$name.txt; \
	  code=$$(cat build/log/$$name.status); \
	  case " $(3) " in *" $$name-$$code "*) ;; *) [ $$code -eq 0 ] || status=1;; esac; \
	done; exit $$status
endef

# SIZING SCRIPTS AND THE COMPARATOR'S SIZING REPORT
# size_divider.py exits with 3 when it misses its settling goal, which signoff/pending lists.
SIZERS = size_comparator size_divider size_bias size_timer size_buffer comparator_report

size: tables
	$(call side_by_side,$(SIZERS),$(PYTHON) gmid/$$name.py,size_divider-3)

# DRAWN CELLS
# The divider's script reads the gm/ID tables.
layout: tables
	$(PYTHON) layout/comparator.py
	$(PYTHON) layout/divider.py

# EVERY BENCH AT THE TYPICAL CORNER
tt: layout
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt -j $(JOBS); done

# TRIP AND RAMP ROWS AT THE CROSSING CORNERS, WITH THE ROWS' OWN SAMPLES; CI DOES NOT RUN THIS
# CROSSING_CORNERS and CROSSING_SAMPLES shorten a trial run, for example
# make crossings CROSSING_CORNERS=ss_cold_high CROSSING_SAMPLES=2
CROSSING_CORNERS = ss_cold_high,ff_hot_low,ss_cold_lowrc,ff_hot_highrc
CROSSING_SAMPLES =
CROSSING_OUT = build/crossings

crossings: layout
	signoff sim signoff/crossings/crossings.toml trip ramp --corner $(CROSSING_CORNERS) \
	  $(if $(CROSSING_SAMPLES),--samples $(CROSSING_SAMPLES)) -j $(JOBS) --out $(CROSSING_OUT)
	$(PYTHON) doc/results.py $(CROSSING_OUT)/spec --corners

# TRIM CONTROLLER ALONE: ITS TWO BENCHES, AND THE FLOW INTO build/flow
logic:
	signoff sim $(CONFIG) ctrl
	signoff sim $(CONFIG) ctrlreset

flow:
	$(PYTHON) flow/run.py

# SIGN-OFF OF EVERY CONFIGURATION, AND TESTS
signoff: size layout
	$(call side_by_side,$(notdir $(CONFIGS:.toml=)),signoff run signoff/$$name.toml -j $(JOBS))

check: | $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

plots: | $(REQUIREMENTS)
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/comparator.py --plot doc/comparator_layout.png
	$(PYTHON) layout/divider.py --plot doc/divider_layout.png

clean:
	rm -rf build
