# clue: build and sign off the OTA

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build/ota

.PHONY: all netlist layout signoff test unit clean

all: signoff

netlist: $(BUILD)/ota.spice

layout: $(BUILD)/ota.gds

$(BUILD)/ota.spice: design/ota.toml clue/design.py clue/netlist/jinja_ota.py clue/netlist/templates/ota.spice.j2
	$(PYTHON) -m clue.cli netlist --design design/ota.toml --out $@

$(BUILD)/ota.tcl $(BUILD)/ota.layout.json &: design/ota.toml clue/design.py clue/layout/ota.py clue/layout/geometry.py
	$(PYTHON) -m clue.cli layout --design design/ota.toml --out $(BUILD)/ota.tcl --declared $(BUILD)/ota.layout.json

# Magic reports a bad command and goes on, so the script ends by checking its own cell
$(BUILD)/ota.gds: $(BUILD)/ota.tcl
	rm -f $@
	(cd $(BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) ota.tcl > magic.log 2>&1) || { tail -20 $(BUILD)/magic.log; exit 1; }
	! grep -iE "cannot be parsed|unrecognized|unknown|no such|not found|error" $(BUILD)/magic.log
	test -s $@

signoff: netlist layout
	@echo "== signoff run signoff/ota.toml"
	signoff run signoff/ota.toml

unit: netlist layout
	@echo "== unit tests"
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
