# =============================================================================
# Makefile  set-up, main job and CI test
# =============================================================================
PYTHON ?= python3
VENV   := .venv
JOBS   ?= $(shell nproc)
FACEFF := $(VENV)/bin/faceff

.PHONY: report check sample clean

# set-up
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# main job
report: $(VENV)/installed
	$(FACEFF) build --set full -j $(JOBS)
	FACEFF_SETS=full $(VENV)/bin/python -m pytest -q tests/test_formats.py
	signoff run signoff/hd_full.toml
	signoff run signoff/hdll_full.toml
	$(FACEFF) drive --set unseen --lib build/lib/full -j $(JOBS) --report reports/drive.md
	$(FACEFF) drive --set development --lib build/lib/full -j $(JOBS) \
	    --report reports/drive_development.md
	$(FACEFF) sinks --set unseen --lib build/lib/full -j $(JOBS) --report reports/sinks.md
	$(FACEFF) pending

# CI sample
sample: $(VENV)/installed
	$(FACEFF) build --set sample -j $(JOBS)

check: sample
	$(VENV)/bin/python -m pytest -q
	signoff run signoff/hd.toml
	signoff run signoff/hdll.toml
	$(FACEFF) pending

clean:
	rm -rf build
