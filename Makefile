PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: setup loop test pytest signoff stimuli pending

setup: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest klayout
	touch $@

loop: setup
	signoff sim signoff/enndz.toml loop --corner tt

test: pytest signoff pending

pytest: setup
	python3 -m pytest -q tests

signoff: setup
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

stimuli: setup
	python3 -m enndz_meas.stimuli
