# ============================================================================
# Makefile          Build, test and sign-off targets of gazestrobe
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gazestrobe.toml
VVP     := build/vvp

RTL     := rtl/gs_accum.sv rtl/gs_regs.sv rtl/gs_seq.sv rtl/gs_band_search.sv rtl/gs_lock_det.sv \
           rtl/gs_lms.sv rtl/gs_bwcal.sv rtl/gs_ctrl.sv
BEH     := tb/gs_accum_cosim.sv benches/behavioural/gs_beh_loop.sv

.PHONY: all build lint test loop behavioural logic signoff plots pending clean

all: build

# ----------------------------------------------------------------------------
# Logic and co-simulation images
# ----------------------------------------------------------------------------

build: lint $(VVP)/gs_beh_loop.vvp $(VVP)/gs_accum_cosim.vvp $(VVP)/gs_ctrl_cosim.vvp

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
# Tests and runs
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q

# main job: the transistor loop at the typical corner, with its lock plot
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	mkdir -p doc/plots
	cp build/signoff/gazestrobe.sim.loop/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png

behavioural: build
	$(SIGNOFF) sim $(CONFIG) loop_beh --corner tt

logic: build
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

signoff: build
	$(SIGNOFF) run $(CONFIG)

# plots written by benches/loop.py, benches/ring_post.py and model/bench.py in the last sign-off run
plots:
	mkdir -p doc/plots
	cp build/signoff/gazestrobe/spec/loop/tt/lock_transient.png doc/plots/lock_transient.png
	cp build/signoff/gazestrobe/spec/ring/tt/ring_bands.png doc/plots/ring_bands.png
	cp build/signoff/gazestrobe/spec/model/tt/phase_noise.png doc/plots/phase_noise.png

pending:
	cat signoff/pending

clean:
	rm -rf build
