PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))
CORE := circuit/refcore.spice circuit/bandgap.spice circuit/npn_array.spice circuit/refamp.spice

MAKEFLAGS += --output-sync=target

.PHONY: test check signoff layout extracted rules characterise npn divider recorded model_ramps loop_bare dwell crossings dip_depth mismatch_budget clean

test: check rules signoff

check:
	$(PYTHON) -m pytest -q tests

# One target a configuration, so that make -j runs them side by side
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff_%,$(CONFIGURATIONS))

.PHONY: $(SIGNOFF_RUNS)
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff_%: layout extracted
	signoff run signoff/$*.toml

# The drawn reference core and its picture
layout: build/layout/refcore.gds

build/layout/refcore.gds doc/figures/refcore_layout.png &: layout/refcore.py
	$(KLAYOUT_PYTHON) layout/refcore.py

# The netlist that the benches simulate for the drawn core, from Magic's
extracted: build/extracted/refcore_folded.spice

build/extracted/refcore.spice: build/layout/refcore.gds $(CORE) layout/extraction.toml
	signoff extract layout/extraction.toml refcore

build/extracted/refcore_folded.spice: build/extracted/refcore.spice layout/extracted.py
	$(PYTHON) layout/extracted.py $< $@

# LU.b and the wide-line spacing rules on the drawn reference core
rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py build/layout/refcore.gds --top refcore

characterise: signoff recorded loop_bare
	$(PYTHON) tools/datasheet.py build/signoff/chrono_warden runs doc/figures
	$(PYTHON) tools/characteristics.py build/signoff/chrono_warden doc/characteristics.rst

npn:
	$(PYTHON) circuit/npn_array.py

divider:
	$(PYTHON) circuit/divider.py

# Longer cases, outside CI; their tables are committed, failures too
recorded: dwell crossings

dwell crossings:
	$(PYTHON) tools/record.py $@

# The model's falling threshold on ramps of 10 us to 10 ms at every corner, and the drawn core's on four
model_ramps: extracted
	$(PYTHON) tools/model_ramps.py

# The shortest dip that asserts reset against its depth, on the drawn core
dip_depth: extracted
	$(PYTHON) tools/record.py $@

# The reference loop with Rz as designed and shorted at every corner, on the schematic
loop_bare: build/loop_bare/refamp_rz_shorted.spice
	$(PYTHON) tools/loop_bare.py

build/loop_bare/refamp_rz_shorted.spice: circuit/refamp.spice tools/bare.py
	$(PYTHON) tools/bare.py $< $@

# Sigma of the falling threshold on 50 seeds at tt, for the whole and for each group of devices
mismatch_budget:
	$(PYTHON) tools/budget.py --samples 50 --jobs 4 --table runs/mismatch_budget.txt

clean:
	rm -rf build
