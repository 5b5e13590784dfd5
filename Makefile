# Dablin build and simulation targets
SIGNOFF ?= signoff
PYTHON ?= python3

.PHONY: all tac test sizing trim crossings ci clean

all: tac
	$(SIGNOFF) sim signoff/dablin.toml chain --corner tt
	$(SIGNOFF) sim signoff/dablin.toml imd3 --corner tt --samples 0

tac: build/tac.vvp

build/tac.vvp: rtl/tac.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: tac
	$(PYTHON) -m pytest -q tests

sizing: tac
	$(SIGNOFF) sim signoff/dablin.toml iq --corner tt --at temp=-40,27,85
	$(SIGNOFF) sim sizing/gm_sweep.toml gmsweep --corner tt
	$(PYTHON) -m sizing.gm_tables
	$(PYTHON) -m sizing.plot_gm

# rewrites ip/trim.spice
trim: tac
	TRIM_OUT=$(CURDIR)/ip/trim.spice $(SIGNOFF) sim tools/trim.toml trim --corner tt

# rppd against transistors at tt; the locked corners hold ss with wcs and ff with bcs only
crossings: tac
	$(SIGNOFF) sim tools/crossings.toml sensecal --corner tt_res_wcs
	$(SIGNOFF) sim tools/crossings.toml sensecal --corner tt_res_bcs

ci:
	bash .ci/run

clean:
	rm -rf build
