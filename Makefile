# clue: build and sign off the OTA

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build/ota
TABLES := build/tables
VENV := .venv
PYTHON := $(VENV)/bin/python
CLUE := $(PYTHON) -m clue.cli

.PHONY: all venv netlist layout tables devices-doc check-devices-doc size check-sizing check-prediction \
	prediction-doc check-slewing check-offset signoff test unit clean

all: signoff

# The project's own venv, made once and remade when pyproject.toml changes
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

venv: $(VENV)/installed

netlist: $(BUILD)/ota.spice

layout: $(BUILD)/ota.gds

$(BUILD)/ota.spice: $(VENV)/installed design/ota.toml clue/design.py clue/netlist/jinja_ota.py clue/netlist/templates/ota.spice.j2
	$(CLUE) netlist --design design/ota.toml --out $@

$(BUILD)/ota.tcl $(BUILD)/ota.layout.json &: $(VENV)/installed design/ota.toml clue/design.py clue/layout/ota.py clue/layout/geometry.py
	$(CLUE) layout --design design/ota.toml --out $(BUILD)/ota.tcl --declared $(BUILD)/ota.layout.json

# Magic reports a bad command and goes on, so the script ends by checking its own cell
$(BUILD)/ota.gds: $(BUILD)/ota.tcl
	rm -f $@
	(cd $(BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) ota.tcl > magic.log 2>&1) || { tail -20 $(BUILD)/magic.log; exit 1; }
	! grep -iE "cannot be parsed|unrecognized|unknown|no such|not found|error" $(BUILD)/magic.log
	test -s $@

# Device sweeps: 30 ngspice runs, one per device, process and temperature
tables: $(TABLES)/done

$(TABLES)/done: $(VENV)/installed clue/devices/sweep.py
	rm -rf $(TABLES)
	$(CLUE) sweep --out $(TABLES)
	touch $@

devices-doc: $(TABLES)/done
	$(CLUE) devices-doc --tables $(TABLES) --out doc/devices.md --plots doc/devices

# The committed page must be the one that the sweeps give
check-devices-doc: $(TABLES)/done
	$(CLUE) devices-doc --tables $(TABLES) --out build/devices-doc/devices.md --plots build/devices-doc/devices
	diff -u doc/devices.md build/devices-doc/devices.md

# Sizing: the eight steps, the gm/ID correction and the offset budget
size: $(TABLES)/done
	$(CLUE) size --out design/ota.toml --square-law build/sizing/square_law.toml

# The committed sizes must be the tool's own
check-sizing: $(TABLES)/done
	$(CLUE) size --out build/sizing/ota.toml --square-law build/sizing/square_law.toml
	diff -u design/ota.toml build/sizing/ota.toml

check-prediction: $(TABLES)/done
	$(CLUE) check-prediction --out build/prediction --doc build/prediction/prediction.md
	diff -u doc/prediction.md build/prediction/prediction.md

prediction-doc: $(TABLES)/done
	$(CLUE) check-prediction --out build/prediction --doc doc/prediction.md

check-slewing: $(VENV)/installed
	$(CLUE) check-slewing --design design/ota.toml --out build/slewing

check-offset: $(TABLES)/done
	$(CLUE) check-offset --design design/ota.toml --out build/offset

signoff: netlist layout
	@echo "== signoff run signoff/ota.toml"
	signoff run signoff/ota.toml

unit: netlist layout
	@echo "== unit tests"
	$(PYTHON) -m pytest -q

test: unit check-devices-doc check-sizing check-prediction check-slewing check-offset signoff

clean:
	rm -rf build
