CELLS := core bias gate cml_latch cml_latch_fast c2c det cmp kick
PDK_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/jelwake.toml
PYTHON_EXE ?= python3

# signoff run whose raws the plots draw, and how their titles name it
WAKE_RUN ?= build/signoff/jelwake
WAKE_RUN_NAME ?= signoff run $(CONFIG)
WAKE_CORNERS := tt ss_cold

.PHONY: all netlists ctrl layout layout-png wake plots-wake plots-model branches pdown-corners datasheet-tables test \
  sizing gate-sweep div-sens crossings sequences wake-codes mismatch30 clean
.DELETE_ON_ERROR:

all: layout wake

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(PDK_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s $@ || { echo "no GDS from layout/core.tcl, see build/layout/core.log"; exit 1; }
	$(PYTHON_EXE) -m jelwake.gds_marks $@

# picture of the drawn core for the notes
layout-png: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds jelwake/layout_png.py
	$(PYTHON_EXE) -m jelwake.layout_png $< $@ --width 900

build/ctrl/ctrl_synth.v: rtl/ctrl.sv flow/synth.tcl
	@mkdir -p build/ctrl
	yosys -c flow/synth.tcl -- build/ctrl/ctrl_synth.v > build/ctrl/synth.log

build/ctrl/ctrl.spice: build/ctrl/ctrl_synth.v flow/ctrl_cdl.tcl
	CTRL_NETLIST=$< CTRL_CDL=$@ openroad -no_init -no_splash -exit flow/ctrl_cdl.tcl > build/ctrl/cdl.log 2>&1

ctrl: build/ctrl/ctrl.spice

# wake-up at typical, its figures and its waveform plot
wake: netlists ctrl layout
	signoff sim $(CONFIG) wake --corner tt --samples 0
	python3 -m jelwake.plot build/signoff/jelwake.sim.wake/spec/wake/tt/wake.raw doc/wake_tt.png \
	  --corner tt --run "signoff sim $(CONFIG) wake"

# wake waveforms at tt and ss_cold from a signoff run's raws (WAKE_RUN=build/signoff/jelwake.sim.wake
# and WAKE_RUN_NAME for a signoff sim)
plots-wake:
	@for corner in $(WAKE_CORNERS); do \
	  test -s $(WAKE_RUN)/spec/wake/$$corner/wake.raw || \
	    { echo "no $(WAKE_RUN)/spec/wake/$$corner/wake.raw: run $(WAKE_RUN_NAME) first"; exit 1; }; \
	done
	for corner in $(WAKE_CORNERS); do \
	  python3 -m jelwake.plot $(WAKE_RUN)/spec/wake/$$corner/wake.raw doc/wake_$$corner.png \
	    --corner $$corner --run "$(WAKE_RUN_NAME)" || exit 1; \
	done

# supply power of each block, RF power and efficiency, wake stimulus at tt with the extracted core
branches: netlists ctrl layout
	signoff extract $(CONFIG) core
	python3 -m jelwake.branches --corner tt

# the model's curves from a whole run: frequency against code, start-up, phase noise
plots-model:
	python3 -m jelwake.model_plots $(WAKE_RUN) doc --label "$(WAKE_RUN_NAME)"

# power-down current at the corners where CI does not run it
pdown-corners: netlists ctrl layout
	signoff sim $(CONFIG) pdown --corner tt,ss_cold,ss_hot,ff_cold -j 2

# the datasheet's result tables from a whole run and make pdown-corners
datasheet-tables:
	python3 -m jelwake.datasheet $(WAKE_RUN) build/signoff/jelwake.sim.pdown doc/results.rst \
	  --label "$(WAKE_RUN_NAME)" --pdown-label "make pdown-corners"

sizing: netlists layout
	python3 -m jelwake.sizing --corner tt
	python3 -m jelwake.sizing --corner ss_hot
	signoff extract signoff/core.toml core
	python3 -m jelwake.sizing --corner tt --netlist build/extracted/core.spice --out build/sizing/extracted_tt

# gate on the divider's phases, release 150 and 450 ps after a rising /8 edge, five corners, both trim ends
gate-sweep: netlists
	python3 -m jelwake.gate_sweep --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --frequencies 9.2,10,10.8 \
	  --delays 150,450 --jobs 2

# divider on a growing drain swing and free-running, at every corner (R1)
div-sens: netlists
	python3 -m jelwake.div_sens

# each block's shortest bench and the wake bench at the crossings of the specification's ranges
crossings: netlists ctrl layout
	signoff sim benches/review.toml wake bias det_quiet c2c_off --corner ss_cold,ff_hot_low,ss_mos_bcs,ff_mos_wcs -j 4

# enable pulses, a disable in each state and a re-enable in the hold-off, at tt and ss_cold
sequences: netlists ctrl layout
	signoff sim benches/review.toml enable_seq --corner tt,ss_cold -j 2

# wake at the trim code that each corner's search selects (the CI run of commit 9a6a94c)
WAKE_CODES ?= tt:6 ss_cold:5 ss_hot:6 ff_cold:7 ff_hot:8
wake-codes: netlists ctrl layout
	for pair in $(WAKE_CODES); do \
	  signoff sim $(CONFIG) wake --corner $${pair%:*} --samples 0 --at code=$${pair#*:} \
	    --out build/review_runs/code_$${pair%:*} || exit 1; \
	done

# wake at ss_cold with 30 mismatch samples of a second seed set
mismatch30: netlists ctrl layout
	signoff sim $(CONFIG) wake --corner ss_cold --samples 30 --seed 2 -j 4

test: netlists ctrl layout
	python3 -m pytest -q tests
	signoff run signoff/core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
