PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# klayout.db is in the EDA python that PYTHON_EXE names
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all setup rtl netlists layout picture sheet plots test typical signoff crossings clean

all: rtl netlists layout

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/ready

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/gds/core.gds

build/gds/core.gds: layout/core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/core.py $@

# the layout picture in doc/ is committed for the datasheet
picture: build/gds/core.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/core.gds doc/core_layout.png

# The datasheet's own benches have no row, and signoff run leaves out a bench that no row uses,
# so they are run here at every corner.
SHEET_RUN ?= build/signoff/telzero.sheet
sheet: all
	signoff sim signoff/telzero.toml glitch_gain2 glitch_gain10 noise swing \
		--corner tt,ss_cold,ss_hot,ff_hot -j 2 --out $(SHEET_RUN)

# the datasheet's plots from a whole run (make signoff) and from make sheet
PLOT_RUN ?= build/signoff/telzero
plots: setup
	$(PYTHON) -m telzero.plots $(PLOT_RUN) $(SHEET_RUN) doc

netlists: setup
	$(PYTHON) benches/make_break.py --check

test: all
	$(PYTHON) -m pytest -q tests

typical: all
	signoff sim signoff/telzero.toml function --corner tt

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build

crossings: all
	crossings/run
