PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test check signoff layout characterise npn divider recorded dwell crossings mismatch_budget clean

test: check signoff

check:
	$(PYTHON) -m pytest -q tests

layout: build/layout/refcore.gds

build/layout/refcore.gds doc/figures/refcore_layout.png &: layout/refcore.py
	$(KLAYOUT_PYTHON) layout/refcore.py

signoff: layout
	@for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		signoff run $$configuration || exit 1; \
	done

characterise: signoff recorded
	$(PYTHON) tools/datasheet.py build/signoff/chrono_warden doc/figures

npn:
	$(PYTHON) circuit/npn_array.py

divider:
	$(PYTHON) circuit/divider.py

# Longer cases, outside CI; their tables are committed, failures too
recorded: dwell crossings

dwell crossings:
	$(PYTHON) tools/record.py $@

# Sigma of the falling threshold on 50 seeds at tt, for the whole and for each group of devices
mismatch_budget:
	$(PYTHON) tools/budget.py --samples 50 --jobs 4 --table runs/mismatch_budget.txt

clean:
	rm -rf build
