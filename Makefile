# ============================================================================
# Makefile          Build, test and sign-off targets of gazestrobe
# ============================================================================

SIGNOFF ?= signoff
CONFIG  := signoff/gazestrobe.toml
VVP     := build/vvp
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
HOST    := $(shell command -v python3)

# The benches' scripts run on the venv's python3, and matplotlib keeps its
# cache in the build, so an empty or missing HOME is no hazard.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

RTL     := rtl/gs_accum.sv rtl/gs_regs.sv rtl/gs_seq.sv rtl/gs_band_search.sv rtl/gs_lock_det.sv \
           rtl/gs_lms.sv rtl/gs_bwcal.sv rtl/gs_ctrl.sv
BEH     := tb/gs_accum_cosim.sv benches/behavioural/gs_beh_loop.sv

.PHONY: all venv build lint layout test loop transistors behavioural logic flow signoff dtc-table plots area pending clean

all: build

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# The pins are read from pyproject.toml, the one place that holds them. The
# stamp is remade only when the pins change.

venv: $(VENV)/pins.txt

$(VENV)/pins.txt: pyproject.toml
	$(HOST) -m venv $(VENV)
	$(HOST) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print("\n".join(project["dependencies"] + project["optional-dependencies"]["test"]))' > $@.new
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --requirement $@.new
	mv $@.new $@

# ----------------------------------------------------------------------------
# Logic and co-simulation images
# ----------------------------------------------------------------------------

build: lint $(VVP)/gs_beh_loop.vvp $(VVP)/gs_accum_cosim.vvp $(VVP)/gs_ctrl_cosim.vvp layout

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL $(RTL)

$(VVP)/gs_beh_loop.vvp: rtl/gs_accum.sv $(BEH)
	mkdir -p $(VVP)
	iverilog -g2012 -o $@ rtl/gs_accum.sv $(BEH)

$(VVP)/gs_accum_cosim.vvp: rtl/gs_accum.sv tb/gs_accum_cosim.sv
	mkdir -p $(VVP)
	iverilog -g2012 -o $@ rtl/gs_accum.sv tb/gs_accum_cosim.sv

$(VVP)/gs_ctrl_cosim.vvp: $(RTL) tb/gs_ctrl_cosim.sv
	mkdir -p $(VVP)
	iverilog -g2012 -o $@ $(RTL) tb/gs_ctrl_cosim.sv

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The core's GDS is never committed. Its script runs on the machine's KLayout
# python where PYTHON_EXE names one, else on the venv's pinned klayout
# module, and also redraws doc/plots/gs_dtc_core.png. The venv is an
# order-only need, so a planted layout fault's copy does not remake it.

KLAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))

layout: build/layout/gs_dtc_core.gds

build/layout/gs_dtc_core.gds: layout/gs_dtc_core.py spice/gs_dtc_core.spice | $(VENV)/pins.txt
	$(KLAYOUT_PYTHON) layout/gs_dtc_core.py

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: venv build
	$(PYTHON) -m pytest -q

# main job: the transistor loop at the typical corner, with its lock plot.
# signoff prints nothing until the bench ends, about 20 minutes, so the
# bench's progress lines and stage times are followed from its log meanwhile.
LOOP_RUN := build/signoff/gazestrobe.sim.loop/spec/loop/tt

loop: venv build
	rm -f $(LOOP_RUN)/command.log
	$(SIGNOFF) sim $(CONFIG) loop --corner tt & run=$$!; \
	    tail -n +1 -s 2 -F --pid=$$run $(LOOP_RUN)/command.log 2>/dev/null \
	        | grep --line-buffered -E '^(progress: |time_)'; \
	    wait $$run
	mkdir -p doc/plots
	cp $(LOOP_RUN)/lock_transient.png doc/plots/lock_transient.png

# ten cycles on transistors alone, started in lock, at the typical corner
transistors: venv build
	$(SIGNOFF) sim $(CONFIG) loop_tran --corner tt

behavioural: venv build
	$(SIGNOFF) sim $(CONFIG) loop_beh --corner tt

logic: venv build
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

# the stock OpenROAD flow of gs_ctrl, one thread, in the sign-off's run folder
flow: venv
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

signoff: venv build
	$(SIGNOFF) run $(CONFIG)

# The model bench at tt on a DTC table of every code, which prints each spur
# case's difference against the sign-off table read off the same runs. It
# takes about 99 minutes and is not part of the sign-off.
dtc-table: venv build
	GAZESTROBE_DTC_EVERY_CODE=1 $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0

# plots written by benches/loop.py, benches/ring_post.py and benches/model_bench.py in the last sign-off run
plots:
	mkdir -p doc/plots
	cp build/signoff/gazestrobe/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png
	cp build/signoff/gazestrobe/spec/ring/tt/ring_bands.png doc/plots/ring_bands.png
	cp build/signoff/gazestrobe/spec/model/tt/phase_noise.png doc/plots/phase_noise.png

# block area estimates from the netlists and the kit LEF, with the drawn DTC core
area: venv
	$(PYTHON) -m benches.area

pending:
	cat signoff/pending

clean:
	rm -rf build
