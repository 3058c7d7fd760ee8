PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: setup loop test pytest rules signoff stimuli pending accuracy crossings gds png logic plots flow cosim model-curve model-loop

setup: $(VENV)/ready

$(VENV)/ready:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest klayout
	touch $@

loop: setup gds
	signoff sim signoff/enndz.toml loop --corner tt

test: pytest rules signoff pending

pytest: setup
	python3 -m pytest -q tests

# the configurations run side by side, and their logs are printed in order once both have ended
signoff: setup gds cosim
	mkdir -p build/logs
	pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# test controller through the kit's stock OpenROAD flow, built under build/flow
flow:
	flow/run.sh

# drawn core, never committed
gds: build/gds/enndz_core.gds

build/gds/enndz_core.gds: layout/enndz_core.py circuit/enndz_core.sp circuit/enndz_pfd.sp circuit/enndz_cp.sp \
		circuit/enndz_bias.sp
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/enndz_core.py
	test -s $@

# test controller for the testmode bench, which ngspice runs through d_cosim
cosim: build/cosim/enndz_ctrl_cosim.vvp

build/cosim/enndz_ctrl_cosim.vvp: rtl/enndz_ctrl.sv benches/enndz_ctrl_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s enndz_ctrl_cosim -o $@ $^

# picture of the drawn core for the documents
png: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py

# own measurement of LU.b and the wide-line spacing rules
rules: setup gds
	python3 layout/rules.py build/gds/enndz_core.gds enndz_core

# datasheet curves from a run of the deadzone and mismatch benches, outside CI
PLOTS_RUN ?= build/datasheet
plots: setup $(VENV)/plots-ready gds
	test -d $(PLOTS_RUN)/spec/deadzone || signoff sim signoff/enndz.toml deadzone mismatch \
		--corner tt,ss_cold,ff_hot --samples 0 --out $(PLOTS_RUN)
	python3 -m enndz_meas.plots $(PLOTS_RUN) doc

$(VENV)/plots-ready: $(VENV)/ready
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

# controller bench and reset tests, as the logic bench runs them
logic:
	rtl/tb/run.sh

stimuli: setup
	python3 -m enndz_meas.stimuli

# deadzone points rerun with tolerances ten times tighter, outside CI
ACCURACY_FLAGS ?=
# a missed row does not stop the rerun, which fails by itself on a run that left no raw file
accuracy: setup gds
	-signoff sim signoff/enndz.toml deadzone --corner tt,ss_cold,ff_hot --samples 0 $(ACCURACY_FLAGS) --out build/accuracy
	python3 -m enndz_meas.accuracy build/accuracy/spec/deadzone/tt build/accuracy/spec/deadzone/ss_cold \
		build/accuracy/spec/deadzone/ff_hot

# each block's short benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ff_wcs,ss_bcs
CROSSINGS_FLAGS ?=
crossings: setup gds cosim
	-signoff sim crossings/enndz_crossings.toml deadzone slip ota_loop startup loop ripple testmode mismatch \
		--corner $(CROSSINGS) --samples 0 $(CROSSINGS_FLAGS) --out build/crossings

# sweeps on the model outside CI, each corner with the parameters of a model bench run
MODEL_RUN ?= build/model
MODEL_PARAMETERS := $(foreach corner,tt ss_cold ff_hot,$(MODEL_RUN)/spec/model/$(corner)/model_parameters.txt)

$(MODEL_PARAMETERS) &: | setup gds
	-signoff sim signoff/enndz.toml model --corner tt,ss_cold,ff_hot --samples 0 --out $(MODEL_RUN)
	for file in $(MODEL_PARAMETERS); do test -s $$file || { echo "no $$file" >&2; exit 1; }; done

model-curve: setup $(MODEL_PARAMETERS)
	python3 -m enndz_meas.model_curve $(MODEL_RUN) build/model_curve.csv

model-loop: setup $(MODEL_PARAMETERS)
	python3 -m enndz_meas.model_loop $(MODEL_RUN) build/model_loop.csv
