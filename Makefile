PYTHON ?= python3
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gearbox channel test signoff check lane-tt clean

all: gearbox

gearbox: $(BUILD)/gearbox/tx_gearbox.spice

$(BUILD)/gearbox/tx_gearbox.spice: rtl/mertx_gearbox.sv scripts/gearbox_spice.py
	$(PYTHON) scripts/gearbox_spice.py --out $@

channel:
	$(PYTHON) model/mertx/channel.py --out benches/channel --plot doc/channel_loss.png

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

lane-tt: all
	signoff sim signoff/mertx.toml lane --corner tt
	cp $(BUILD)/signoff/mertx.sim.lane/spec/lane/tt/eye.png doc/eye_lane_tt.png

clean:
	rm -rf $(BUILD)
