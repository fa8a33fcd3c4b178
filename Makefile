# HUTCH build and test

SHELL := /bin/bash
CELLS := coil xcp tankcap vcobuf div2q qbuf div23 pfd cp lpf bias vsense track
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/mash11_cosim.vvp build/cosim/hutch_ctrl_cosim.vvp build/cosim/settle_cosim.vvp
COSIM_LOGIC := benches/cosim/hutch_ctrl_cosim.sv $(wildcard rtl/*.sv)
MODELS := rnm/rnm_params.sv $(filter-out rnm/rnm_params.sv,$(wildcard rnm/*.sv))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
IVERILOG := iverilog -g2012
CORNERS := tt ss ff

.PHONY: all build netlists cosim models loop loop-long plot-steps plot-noise crossings track track-long test unit signoff cases
.DELETE_ON_ERROR:

all: loop

build: netlists cosim models

netlists: $(NETLISTS)

cosim: $(COSIM)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# the loop bench builds its own copies in each run folder; these catch a broken module early
build/cosim/%_cosim.vvp: benches/cosim/%_cosim.sv rtl/mash11.sv
	@mkdir -p build/cosim
	$(IVERILOG) -s $*_cosim -o $@ $^

build/cosim/hutch_ctrl_cosim.vvp build/cosim/settle_cosim.vvp: $(COSIM_LOGIC)

# the real-number models around the modulator, as the loop bench builds them in each run folder
models: build/rnm/model_step.vvp

# the logic bench's parameter sets in tests/cases, from the loop bench's block runs and the drift runs,
# one corner at a time in build/cases/CORNER
cases: netlists models
	@mkdir -p build/cases
	for corner in $(CORNERS); do \
	  python3 tests/cases/make_sets.py --corner $$corner > build/cases/$$corner.log 2>&1 \
	    || { tail -n 30 build/cases/$$corner.log; exit 1; }; \
	done
	python3 tests/cases/make_sets.py --write

build/rnm/model_step.vvp: $(MODELS) rtl/mash11.sv benches/model_step.sv
	@mkdir -p build/rnm
	$(IVERILOG) -s model_step -o $@ $^

# doc/plots/step_compare.png from the step comparison of a loop run folder (RUN=.../loop)
plot-steps:
	python3 benches/plot_steps.py $(or $(RUN),build/loop/tt/loop)/step_compare.json doc/plots/step_compare.png

# typical closed loop: block runs, preset, the transistor deck and the settling run
loop: build
	python3 benches/loop.py

# whole transistor runs outside CI, each corner in its own folder (results in doc/loop.rst)
loop-long: build
	for corner in $(CORNERS); do \
	  SIGNOFF_CORNER=$$corner python3 benches/loop.py --long > build/loop_long_$$corner.txt 2>&1 & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	tail -n 30 build/loop_long_*.txt; exit $$status

# each block's shortest deck at tt, ss, ff and the four crossing corners, and the static phase deck
# also at every other end of the supply and temperature ranges with typical, slow and fast transistors,
# outside CI (results in doc/crossings.rst); MINUTES=N bounds the whole run's wall time
crossings: netlists
	python3 benches/crossings.py $(if $(MINUTES),--minutes $(MINUTES))

# the track cell at tt, ss and ff, one corner after another, each in build/track/CORNER (results in
# doc/blocks.rst)
track: build/xschem/track.spice
	for corner in $(CORNERS); do \
	  SIGNOFF_CORNER=$$corner python3 benches/track.py > build/track_$$corner.txt 2>&1 \
	    || { tail -n 30 build/track_$$corner.txt; exit 1; }; \
	done
	tail -n +1 $(CORNERS:%=build/track_%.txt)

# one temperature case of the logic bench with the tracker, its filter and the drift's ramp at their real
# rate, outside CI (results in doc/logic.rst)
track-long: models
	python3 benches/logic.py --long > build/track_long.txt 2>&1 || { tail -n 30 build/track_long.txt; exit 1; }
	tail -n 20 build/track_long.txt

# doc/plots/phase_noise.png from the noise runs of a blocks run folder (RUN=.../blocks at tt)
plot-noise:
	python3 budget/plot_noise.py $(or $(RUN),build/blocks/tt)/noise/phase_noise.json doc/plots/phase_noise.png

unit:
	python3 -m pytest -q -p no:cacheprovider budget benches
	bash tests/test_mash11.sh
	bash tests/test_rtl.sh

signoff: build
	@echo "== signoff/pending"; cat signoff/pending
	signoff run signoff/hutch.toml

test: build unit signoff
