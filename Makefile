CELLS := core bias gate cml_latch c2c det cmp
PDK_XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/jelwake.toml

.PHONY: all netlists ctrl wake test sizing gate-sweep div-sens clean
.DELETE_ON_ERROR:

all: wake

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(PDK_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

build/ctrl/ctrl_synth.v: rtl/ctrl.sv flow/synth.tcl
	@mkdir -p build/ctrl
	yosys -c flow/synth.tcl -- build/ctrl/ctrl_synth.v > build/ctrl/synth.log

build/ctrl/ctrl.spice: build/ctrl/ctrl_synth.v jelwake/ctrl_spice.py
	python3 jelwake/ctrl_spice.py build/ctrl/ctrl_synth.v build/ctrl/ctrl.spice

ctrl: build/ctrl/ctrl.spice

# wake-up at typical, its figures and its waveform plot
wake: netlists ctrl
	signoff sim $(CONFIG) wake --corner tt --samples 0
	python3 -m jelwake.plot build/signoff/jelwake.sim.wake/spec/wake/tt/wake.raw doc/wake_tt.png

sizing: netlists
	python3 -m jelwake.sizing --corner tt
	python3 -m jelwake.sizing --corner ss_hot

# gate on the divider's phases, release 150 and 450 ps after a rising /8 edge, five corners, both trim ends
gate-sweep: netlists
	python3 -m jelwake.gate_sweep --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --frequencies 9.2,10,10.8 \
	  --delays 150,450 --jobs 2

# divider from 8 to 12 GHz at the slow and fast corners (DR8)
div-sens: netlists
	python3 -m jelwake.div_sens --corners ss_cold,ff_hot

test: netlists ctrl
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
