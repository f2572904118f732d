PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGURATIONS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot

.PHONY: test check signoff characterise npn divider recorded dwell late_fall clean

test: check signoff

check:
	$(PYTHON) -m pytest -q tests

signoff:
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
recorded: dwell late_fall

dwell late_fall:
	$(PYTHON) tools/record.py $@ $(CORNERS)

clean:
	rm -rf build
