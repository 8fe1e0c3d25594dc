BUILD := build
VENV := $(BUILD)/venv
BASE_PYTHON ?= /usr/bin/python3
# the machine image's kit and its python with the klayout module
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON := $(VENV)/bin/python

# every target, and the command benches that signoff starts, run on the project's own venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# one BLAS thread a process, as one thread an ngspice run, because an idle pool spins at every import
export OPENBLAS_NUM_THREADS := 1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gearbox fw layout layout-current layout-png floorplan channel regs test signoff check lane-tt lane-ss lane-ff plots clean

all: venv gearbox fw layout

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

gearbox: $(BUILD)/gearbox/tx_gearbox.spice

$(BUILD)/gearbox/tx_gearbox.spice: rtl/mertx_gearbox.sv scripts/gearbox_spice.py | venv
	$(PYTHON) scripts/gearbox_spice.py --out $@

fw: $(BUILD)/fw/libmertx_fw.so

$(BUILD)/fw/libmertx_fw.so: fw/mertx_fw.c fw/mertx_fw.h fw/mertx_regs.h
	mkdir -p $(dir $@)
	g++ -O2 -fPIC -shared -Wall -Wextra -o $@ fw/mertx_fw.c

# tx_driver from the kit's device generators; magic reads the script and quits at its end.
# The benches simulate Magic's extraction with each array's parallel fingers merged into one device.
layout: $(BUILD)/layout/tx_driver.spice

$(BUILD)/layout/tx_driver.spice: $(BUILD)/layout/tx_driver.gds cells/tx_driver.spice scripts/merge_fingers.py | venv
	signoff extract signoff/tx_driver.toml tx_driver
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/tx_driver.spice $@

$(BUILD)/layout/tx_driver.gds: layout/tx_driver.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		layout/tx_driver.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@grep '^tx_driver:' $(BUILD)/layout/magic.log
	test -s $@

# average current of every listed via array and strap at swing 7 and pe_i 3 at ss, halved for 105 C
layout-current: $(BUILD)/layout/tx_driver.gds
	$(PYTHON_EXE) scripts/via_current.py $(BUILD)/layout/tx_driver.gds $(BUILD)/layout/tx_driver.vias --limit 1

layout-png: layout venv
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/tx_driver.gds doc/layout_tx_driver.png

# wire estimates between blocks and the floorplan plot are committed, so rerun this after editing the floorplan
floorplan: venv
	$(PYTHON) model/mertx/floorplan.py --spice benches/wires.spice --plot doc/floorplan.png

channel: venv
	$(PYTHON) model/mertx/channel.py --out benches/channel --plot doc/channel_loss.png

# the register package and header are committed, so rerun this after editing the table
regs: venv
	$(PYTHON) scripts/regs.py

test: all
	$(PYTHON) -m pytest -q tests

# each configuration is a target of its own, so that make runs them side by side when a job is free
signoff: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%: all
	signoff run signoff/$*.toml

check: test layout-current signoff

# trains at the corner on the model, then runs the transistor lane with the long-trace codes
lane-tt lane-ss lane-ff: lane-%: all
	signoff sim signoff/mertx.toml lane --corner $* --out $(BUILD)/signoff/lane.$*
	cp $(BUILD)/signoff/lane.$*/spec/lane/$*/eye.png doc/eye_lane_$*.png

# search trace and bathtub of the long-trace training at tt
plots: all
	signoff sim signoff/mertx.toml training --corner tt --out $(BUILD)/signoff/training.tt
	cp $(BUILD)/signoff/training.tt/spec/training/tt/training.png doc/training_tt.png
	cp $(BUILD)/signoff/training.tt/spec/training/tt/bathtub.png doc/bathtub_tt.png

# stock OpenROAD flow on mertx_logic at the slow and fast corners, in build/flow/run
.PHONY: flow
flow: venv
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) model/mertx/flow.py --work $(BUILD)/flow/run

clean:
	rm -rf $(BUILD)
