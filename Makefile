PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# klayout.db is in the EDA python that PYTHON_EXE names
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all setup rtl model netlists layout picture sequencer-picture sheet plots test typical logic flow signoff crossings records step-sweep clean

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

# The step bench's wider sweep at tt, outside CI: step sizes from 1 mV to 0.6 V, both edge rates,
# step ends across phase B, its two changes and inside phase A, +20 mV injected. Each run places
# its first two steps at one end and its last two at another, so the ends go in pairs, one sim each.
# doc/step_sweep.md is written from every run, failed ones included, and the target then fails if
# a run printed no figures. signoff sim's own verdict is left aside: the step row that it judges misses
# until the phase-B guard, and the table records by how much.
STEP_SWEEP_RUN ?= build/signoff/telzero.step_sweep
STEP_SIZES ?= 0.001,0.003,0.01,0.03,0.1,0.15,0.3,0.6
STEP_EDGES ?= 1e-7,2e-6
STEP_PAIRS ?= 9e-8:3e-6 5e-6:7e-6 9.1e-6:9.3e-6 9.5e-6:9.7e-6 9.8e-6:9.9e-6 1.009e-5:1.5e-5
STEP_SIM = signoff sim signoff/telzero.toml step --corner tt --samples 0 -j 2 --at dv=$(STEP_SIZES) \
	--at edge=$(STEP_EDGES) --at inject=0.02
STEP_SWEEP_WHAT = \`$(STEP_SIM)\`, with end_1 and end_2 at the first and end_3 and end_4 at the second end of each pair in $(STEP_PAIRS),
step-sweep: all
	rm -rf $(STEP_SWEEP_RUN) && mkdir -p $(STEP_SWEEP_RUN)
	for pair in $(STEP_PAIRS); do first=$${pair%:*}; second=$${pair#*:}; \
		$(STEP_SIM) --at end_1=$$first --at end_2=$$first --at end_3=$$second --at end_4=$$second \
			--out $(STEP_SWEEP_RUN)/$$pair >> $(STEP_SWEEP_RUN)/sim.log 2>&1; done; \
	$(PYTHON) -m telzero.step_sweep "$(STEP_SWEEP_WHAT) at commit $$(git describe --always --dirty) on $$(date -u +%F)" \
		$(STEP_SWEEP_RUN)/*/ > doc/step_sweep.md.new; status=$$?; \
	if [ $$status -eq 0 ] || [ $$status -eq 3 ]; then mv doc/step_sweep.md.new doc/step_sweep.md; \
		else rm -f doc/step_sweep.md.new; fi; exit $$status

# long settling and drift records from the model alone, with the parameters of the model bench
# at typical in the last whole run
RECORDS ?= build/signoff/telzero/spec/model/tt
records: model
	python3 benches/model.py records $(RECORDS)
