# =============================================================================
# Makefile  set-up, main job and CI test
# =============================================================================
PYTHON ?= python3
VENV   := .venv
JOBS   ?= $(shell nproc)
FACEFF := $(VENV)/bin/faceff

.PHONY: report reports check sample clean

# set-up
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# main job: every output under build/, the closing screen last
REPORT := build/report
FULL   := build/lib/full

report: $(VENV)/installed
	mkdir -p $(REPORT)
	date +%s > $(REPORT)/started
	$(FACEFF) build --set full -j $(JOBS)
	FACEFF_SETS=full $(VENV)/bin/python -m pytest -q tests/test_formats.py
	-signoff run signoff/hd_full.toml
	-signoff run signoff/hdll_full.toml
	$(FACEFF) characterisation --lib $(FULL) --signoff build/signoff \
	    --report $(REPORT)/characterisation.md
	$(FACEFF) drive --set unseen --lib $(FULL) -j $(JOBS) --report $(REPORT)/drive.md
	$(FACEFF) drive --set development --lib $(FULL) -j $(JOBS) \
	    --report $(REPORT)/drive_development.md
	$(FACEFF) sinks --set unseen --lib $(FULL) -j $(JOBS) --report $(REPORT)/sinks.md
	$(FACEFF) paths --set unseen --lib $(FULL) -j $(JOBS) --report $(REPORT)/paths.md
	$(FACEFF) paths --set development --lib $(FULL) -j $(JOBS) \
	    --report $(REPORT)/paths_development.md
	$(FACEFF) pending
	$(FACEFF) verdict --lib $(FULL) --reports $(REPORT) --signoff build/signoff \
	    --started $(REPORT)/started

# committed copies of the reports of the last make report
reports:
	test -f $(REPORT)/started
	cp $(REPORT)/*.md reports/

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
