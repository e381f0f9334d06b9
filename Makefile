# sinter-tile build

PYTHON  ?= build/venv/bin/python
XSCHEM  ?= xschem
KIT_CDL := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_L.cdl

LEAVES   := $(filter-out cells/kit/%,$(wildcard cells/*.sch))
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(LEAVES))

.PHONY: all venv netlist cosim test ring loop behav plots signoff ci synth clean loop-whole divider-check wire-sweep crossings flow datasheet

all: netlist cosim

# Python packages go into build/venv, inside the clone
venv: build/venv/.done
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

# Netlists of the leaves.  xschem writes each leaf as a .subckt, then
# cells/kit/wireload.py adds a capacitor of {cwire} from every net of the
# leaf except vdd and vss to vss, so each local net carries the corner's
# estimated wire load.  The kit's logic cells that buffer the logic's
# outputs in a deck are copied out of the kit's CDL with OSDI device names.
netlist: $(NETLISTS) build/netlist/kitcells.spice

build/netlist/%.spice: cells/%.sch cells/%.sym cells/xschemrc cells/kit/wireload.py venv
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home $(XSCHEM) -n -s -q -x --rcfile cells/xschemrc \
	  --tcl 'set undo_type memory' -o build/netlist -N $*.spice $<
	$(PYTHON) cells/kit/wireload.py $@

build/netlist/kitcells.spice: cells/kit/kitcells.py venv
	@mkdir -p build/netlist
	$(PYTHON) cells/kit/kitcells.py $(KIT_CDL) $@

include rtl/cosim.mk

# Generic synthesis of the control logic.  Any latch, and any warning that
# rtl/synth_warnings.txt does not list with its reason, fails the target.
YOSYS          ?= yosys
SYNTH_SOURCES  := $(wildcard rtl/*.sv)
SYNTH_WARNINGS := rtl/synth_warnings.txt
SYNTH_SCRIPT   := read_slang -Wextra -Wconversion $(SYNTH_SOURCES) --top sinter_ctrl; \
                  hierarchy -check -top sinter_ctrl; synth -top sinter_ctrl; check -assert; \
                  select -assert-none t:$$_DLATCH* t:$$_SR_* t:$$dlatch* t:$$adlatch t:$$sr; stat

synth: venv
	@mkdir -p build/synth
	$(YOSYS) -q -l build/synth/yosys.log -p '$(SYNTH_SCRIPT)'
	$(PYTHON) rtl/synth_check.py build/synth/yosys.log $(SYNTH_WARNINGS)

# Control logic through the stock OpenROAD flow at the slow and fast library
# corners, and a picture of its routing.  The flow's make lvs is left out,
# because it fails as installed.
FLOW_WORK := build/flow/run
FLOW_GDS  := $(FLOW_WORK)/results/asap7/sinter_ctrl/base/6_final.gds

flow: venv
	$(PYTHON) flow/run.py --work $(FLOW_WORK)
	klayout -zz -rd gds=$(FLOW_GDS) -rd out=doc/plots/routed_logic.png -r flow/picture.py

test: venv netlist
	$(PYTHON) -m pytest -q tests

# Benches at the typical corner, as signoff runs them
ring: venv netlist
	signoff sim signoff/sinter_tile.toml ring --corner tt

loop: venv netlist cosim
	signoff sim signoff/sinter_tile.toml loop --corner tt

# Whole transistor loop at tt, settling from a phase error (not run in CI)
loop-whole: venv netlist cosim
	$(PYTHON) benches/loop_whole.py

# Divider periods against their commanded ratios at every corner (not run in CI)
divider-check: venv netlist
	$(PYTHON) benches/divider_check.py

# Ring, limit and pump benches with the wire load raised from 0.6 to 4.8 fF (not run in CI)
wire-sweep: venv netlist
	$(PYTHON) benches/sweeps.py wire -j $(or $(JOBS),4)

# Each block's shortest bench at the crossings of process with temperature, supply and passives (not run in CI)
crossings: venv netlist cosim
	$(PYTHON) benches/sweeps.py crossings -j $(or $(JOBS),4)

# Datasheet tables and plots from a sign-off run: RUN is the clone that ran
# it and RUN_NAME names the run in the tables (not run in CI)
SPEC ?= $(RUN)/build/signoff/sinter_tile/spec
datasheet: venv
	$(PYTHON) doc/datasheet_rows.py $(SPEC)/values.csv --run "$(RUN_NAME)"
	cp $(SPEC)/ring/tt/tuning_tt.png $(SPEC)/model/tt/phase_noise_tt.png doc/plots/
	$(PYTHON) doc/plots/plot_settling.py $(SPEC)/model/tt --run "$(RUN_NAME)"
	$(PYTHON) doc/plots/plot_lock_transient.py $(SPEC)/loop/tt --run "$(RUN_NAME)"
	klayout -zz -rd gds=$(SPEC)/flow/tt/flow/results/asap7/sinter_ctrl/base/6_final.gds \
		-rd out=doc/plots/routed_logic.png -r flow/picture.py

# Behavioural loop with the modulator RTL
behav: venv cosim
	$(PYTHON) benches/behav_loop.py

plots: ring loop behav

signoff: venv netlist cosim
	signoff run signoff/sinter_tile.toml

ci: signoff

clean:
	rm -rf build
