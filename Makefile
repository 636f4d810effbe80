PYTHON ?= python3
JOBS ?= 3
CONFIG = signoff/wadrail.toml
BENCHES = trip trim delay dip ramp idd startup loop cycle
TABLES = $(foreach device,nfet pfet,$(foreach corner,tt ss_cold ff_hot,build/gmid/$(device)_$(corner).npz))

.PHONY: all tables size tt signoff check plots clean

all: size

# GM/ID TABLES
tables: $(TABLES)

$(TABLES) &: gmid/sweep.py gmid/kit.py
	$(PYTHON) gmid/sweep.py --jobs $(JOBS)

# SIZING SCRIPTS
size: tables
	$(PYTHON) gmid/size_comparator.py
	$(PYTHON) gmid/size_divider.py || test $$? -eq 3
	$(PYTHON) gmid/size_bias.py
	$(PYTHON) gmid/size_timer.py
	$(PYTHON) gmid/size_buffer.py

# EVERY BENCH AT THE TYPICAL CORNER
tt:
	@set -e; for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt; done

# SIGN-OFF AND TESTS
signoff: size
	signoff run $(CONFIG)

check:
	$(PYTHON) -m pytest -q tests

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
