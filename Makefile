PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# klayout.db is in the EDA python that PYTHON_EXE names
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all setup rtl model netlists layout picture sequencer-picture sheet plots test typical logic flow signoff crossings records clean

all: rtl model netlists layout

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/ready

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the real-number model with the sequencer's rtl; benches/model.py builds its own copy in each run
model: build/telzero_model.vvp

build/telzero_model.vvp: model/telzero_model.sv model/telzero_model_bench.sv rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/core.py $@

# the layout picture in doc/ is committed for the datasheet
picture: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/core.gds doc/core_layout.png

# the routed sequencer's picture, from the last run of flow/run
sequencer-picture:
	$(KLAYOUT_PYTHON) layout/picture.py build/flow/results/sky130hd/sequencer/base/6_final.gds doc/sequencer_layout.png sequencer

# The datasheet's own benches have no row, and signoff run leaves out a bench that no row uses,
# so they are run here at every corner.
SHEET_RUN ?= build/signoff/telzero.sheet
sheet: all
	signoff sim signoff/telzero.toml glitch_gain2 glitch_gain10 noise swing \
		--corner tt,ss_cold,ss_hot,ff_hot -j 2 --out $(SHEET_RUN)

# the datasheet's plots from a whole run (make signoff) and from make sheet
PLOT_RUN ?= build/signoff/telzero
plots: setup
	$(PYTHON) -m telzero.plots $(PLOT_RUN) $(SHEET_RUN) $(RECORDS) doc

netlists: setup
	$(PYTHON) benches/make_break.py --check

test: all
	$(PYTHON) -m pytest -q tests

typical: all
	signoff sim signoff/telzero.toml function --corner tt

logic:
	benches/logic

flow:
	flow/run

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build

crossings: all
	crossings/run

# long settling and drift records from the model alone, with the parameters of the model bench
# at typical in the last whole run
RECORDS ?= build/signoff/telzero/spec/model/tt
records: model
	python3 benches/model.py records $(RECORDS)
