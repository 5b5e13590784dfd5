# Dablin build and simulation targets
SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

# Python packages in a virtual environment, first on PATH, so every python3 that signoff starts is
# its own; a distribution's python3 may refuse pip outside one
SYSTEM_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv tac test logic sizing trim trim-rule words imd3-schematic crossings model-records model-check layout layout-picture flow ci clean

all: venv tac
	$(SIGNOFF) sim signoff/dablin.toml chain --corner tt
	$(SIGNOFF) sim signoff/dablin.toml imd3 --corner tt --samples 0

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tac: build/tac.vvp

build/tac.vvp: rtl/tac.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: venv tac
	$(PYTHON) -m pytest -q tests

logic: venv
	$(PYTHON) bench/logic_run.py

sizing: venv tac
	$(SIGNOFF) sim signoff/dablin.toml iq --corner tt --at temp=-40,27,85
	$(SIGNOFF) sim sizing/gm_sweep.toml gmsweep --corner tt
	$(PYTHON) -m sizing.gm_tables
	$(PYTHON) -m sizing.plot_gm

# two-tone runs at a few driver codes at the five locked corners, one corner at a time with its
# codes side by side, then the code with the lowest worst IMD3 into ip/trim.spice
trim: venv tac layout
	$(SIGNOFF) sim tools/trim.toml trim --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 1 --out build/trim
	$(PYTHON) tools/trim_search.py --collect build/trim

# the tester's driver rule: the model at every driver code at the locked corners and the crossings,
# then the fit into bench/trim_rule.toml
RULE_CORNERS = tt,ss_hot,ss_cold,ff_cold,ff_hot,ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs,ff_hot_split,tt_res_wcs,tt_res_bcs
trim-rule: venv tac layout
	$(SIGNOFF) sim tools/crossings.toml rulefit --corner $(RULE_CORNERS) --samples 0 -j 2 --out build/trim-rule
	$(PYTHON) tools/trim_rule_fit.py --collect build/trim-rule

# rewrites the tester's sources included by the plain decks (bench/tester_*.spice)
words: venv
	$(PYTHON) -m bench.tester

# IMD3 at tt on the core's schematic with its estimated wire loads and on its extraction, side by side
imd3-schematic: venv tac
	$(SIGNOFF) sim tools/views.toml imd3_views --corner tt

# corners outside the locked set, each block's shortest bench with p1db and imd3, without the
# mismatch samples that the rows hold at the locked corners (doc/crossings.md); then the tester's
# rule at tt with rppd at either end, where its quiescent power row holds (signoff sim judges a
# row at every corner that it runs), and S-parameters at the rule's codes at the locked corners
# and the crossings
CROSSINGS = ss_cold_high,ff_hot_low,ss_hot_bcs,ff_cold_wcs,ff_hot_split,tt_res_wcs,tt_res_bcs
crossings: venv tac layout
	$(SIGNOFF) sim tools/crossings.toml sparam iq startup biastrim sensecal testpin refcheck p1db imd3 \
		--corner $(CROSSINGS) --samples 0 -j 8
	$(SIGNOFF) sim tools/crossings.toml trimread --corner tt_res_wcs,tt_res_bcs --samples 0 -j 2
	$(SIGNOFF) sim tools/crossings.toml rulesparam --corner $(RULE_CORNERS) --samples 0 -j 6

# model records at the five corners: doc/records/*.csv, then their plots
model-records: venv tac
	$(SIGNOFF) sim tools/model.toml records --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5
	$(PYTHON) tools/model_plots.py

# the model against the imd3 bench's two-tone run at points that it was not fitted on (driver codes
# 5 and 10, and 5 dBm per tone at the nominal codes) at tt and ss_hot, three ngspice runs at a time:
# doc/records/model_check.csv
model-check: venv tac layout
	$(SIGNOFF) sim tools/model.toml check --corner tt,ss_hot -j 1 --out build/model-check
	$(PYTHON) tools/model_check.py --collect build/model-check

# the imd3 bench's two-tone timing beside 100 ns windows and the earlier 2.39/2.41 GHz run, at tt and
# ss_hot, three ngspice runs at a time: doc/records/twotone_windows.csv
.PHONY: twotone-record
twotone-record: tac layout
	$(SIGNOFF) sim tools/twotone.toml record --corner tt,ss_hot -j 1 --out build/twotone-record
	$(PYTHON) tools/twotone_record.py --collect build/twotone-record

# IMD3 at the trim rule's codes against the fixed codes and the best driver code near the rule's, at
# the locked corners and the crossings, then ten mismatch samples at tt drawn apart from the imd3
# row's; three ngspice runs at a time: doc/records/trim_record.csv and doc/trim_record.png
.PHONY: trim-record
trim-record: venv tac layout
	$(SIGNOFF) sim tools/crossings.toml record --corner $(RULE_CORNERS) --samples 0 -j 1 --out build/trim-record/corners
	$(SIGNOFF) sim tools/crossings.toml record --corner tt --samples 10 --seed 1 -j 1 --out build/trim-record/samples
	$(PYTHON) tools/trim_record.py --collect build/trim-record

# drawn core; the PCells come from KLayout's Python, the rest from gdstk
layout: venv build/gds/dablin_core.gds

build/gds/dablin_core.gds: layout/core.py layout/netlist.py layout/pcell.py ip/core.spice ip/driver.spice ip/cascode.spice
	$(PYTHON) -m layout.core $@

layout-picture: doc/core_layout.png

doc/core_layout.png: build/gds/dablin_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 1200

# controller through the stock OpenROAD flow, in build/flow
flow: venv
	$(PYTHON) bench/flow_run.py

ci:
	bash .ci/run

clean:
	rm -rf build
