# clue: build and sign off the OTA

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build/ota
TABLES := build/tables
VENV := .venv
HDL21_VENV := .venv-hdl21
PYTHON := $(VENV)/bin/python
CLUE := $(PYTHON) -m clue.cli

.PHONY: all venv venv-hdl21 netlist layout tables devices-doc check-devices-doc size check-sizing check-prediction \
	prediction-doc sizing-study check-slewing check-offset check-layout signoff signoff-neuron crosscheck mc500 test unit clean

all: signoff signoff-neuron

# The project's own venv, made once and remade when pyproject.toml changes
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

venv: $(VENV)/installed

# Hdl21 pins its own pydantic, so it has a venv of its own
$(HDL21_VENV)/installed: requirements-hdl21.txt
	python3 -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/python -m pip install --quiet --no-cache-dir --upgrade pip
	$(HDL21_VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements-hdl21.txt
	touch $@

venv-hdl21: $(HDL21_VENV)/installed

netlist: $(BUILD)/ota.spice build/neuron/neuron.spice

layout: $(BUILD)/ota.gds $(BUILD)/ota.lef

$(BUILD)/ota.spice: $(VENV)/installed $(HDL21_VENV)/installed design/ota.toml clue/design.py clue/netlist/hdl21_ota.py \
		clue/netlist/jinja_ota.py clue/netlist/templates/ota.spice.j2
	$(CLUE) netlist --design design/ota.toml --out $@ --writer hdl21

# The neuron's OTA is written by the OTA's own writers, so they are prerequisites too
build/neuron/neuron.spice: $(VENV)/installed $(HDL21_VENV)/installed design/neuron.toml design/ota_neuron.toml \
		clue/design.py clue/neuron_design.py clue/netlist/hdl21_ota.py clue/netlist/hdl21_neuron.py \
		clue/netlist/jinja_ota.py clue/netlist/jinja_neuron.py clue/netlist/templates/ota.spice.j2 \
		clue/netlist/templates/neuron.spice.j2
	$(CLUE) netlist --neuron design/neuron.toml --out $@ --writer hdl21

$(BUILD)/ota.tcl $(BUILD)/ota.layout.json &: $(VENV)/installed design/ota.toml clue/design.py clue/layout/ota.py clue/layout/geometry.py \
		clue/layout/plan.py
	$(CLUE) layout --design design/ota.toml --out $(BUILD)/ota.tcl --declared $(BUILD)/ota.layout.json

# Magic reports a bad command and goes on, so the script ends by checking its own cell
$(BUILD)/ota.gds $(BUILD)/ota.lef &: $(BUILD)/ota.tcl
	rm -f $(BUILD)/ota.gds $(BUILD)/ota.lef
	(cd $(BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) ota.tcl > magic.log 2>&1) || { tail -20 $(BUILD)/magic.log; exit 1; }
	! grep -iE "cannot be parsed|unrecognized|unknown|no such|not found|error|problems occurred" $(BUILD)/magic.log
	test -s $(BUILD)/ota.gds
	test -s $(BUILD)/ota.lef

# Renew the committed LEF from the layout
.PHONY: lef
lef: $(BUILD)/ota.lef
	mkdir -p views
	cp $(BUILD)/ota.lef views/ota.lef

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
	@echo "== check-devices-doc at $$(date +%T)"
	$(CLUE) devices-doc --tables $(TABLES) --out build/devices-doc/devices.md --plots build/devices-doc/devices
	diff -u doc/devices.md build/devices-doc/devices.md

# Sizing: the eight steps, the gm/ID correction and the offset budget
size: $(TABLES)/done
	$(CLUE) size --out design/ota.toml --square-law build/sizing/square_law.toml

# The neuron's OTA and the neuron's design file, from one run
.PHONY: size-neuron
size-neuron: $(TABLES)/done
	$(CLUE) size --targets design/neuron_targets.toml --out design/ota_neuron.toml \
		--square-law build/sizing/square_law_neuron.toml --neuron design/neuron.toml

# The committed sizes must be the tool's own. The neuron's rerun names its own OTA file in [ota],
# so that line is compared as the committed file gives it.
check-sizing: $(TABLES)/done
	@echo "== check-sizing at $$(date +%T)"
	$(CLUE) size --out build/sizing/ota.toml --square-law build/sizing/square_law.toml
	diff -u design/ota.toml build/sizing/ota.toml
	$(CLUE) size --targets design/neuron_targets.toml --out build/sizing/ota_neuron.toml \
		--square-law build/sizing/square_law_neuron.toml --neuron build/sizing/neuron.toml
	diff -u design/ota_neuron.toml build/sizing/ota_neuron.toml
	sed 's#^design = "build/sizing/ota_neuron.toml"$$#design = "design/ota_neuron.toml"#' build/sizing/neuron.toml \
		| diff -u design/neuron.toml -

check-prediction: $(TABLES)/done
	@echo "== check-prediction at $$(date +%T)"
	$(CLUE) check-prediction --out build/prediction --doc build/prediction/prediction.md
	diff -u doc/prediction.md build/prediction/prediction.md

prediction-doc: $(TABLES)/done
	$(CLUE) check-prediction --out build/prediction --doc doc/prediction.md

# The sizing over a grid of targets, simulated at three corners; not part of make test
sizing-study: $(TABLES)/done
	@echo "== sizing-study at $$(date +%T)"
	$(CLUE) sizing-study --cases tests/cases/targets --tables $(TABLES) --out build/sizing-study --doc doc/sizing-study.md

# The neuron's spike rate against input current over process, temperature and supply, with mismatch
# samples at tt; not part of make test, whose unit tests run its short form
.PHONY: neuron-study
neuron-study: build/neuron/neuron.spice
	@echo "== neuron-study at $$(date +%T)"
	$(CLUE) neuron-study --netlist build/neuron/neuron.spice --out build/neuron-study --plot doc/neuron/rate.png \
		$(if $(JOBS),--jobs $(JOBS))

# The same study at tt and 27 C, once on the transistor-level OTA and once on its checked Verilog-A model
.PHONY: neuron-study-model
neuron-study-model: build/neuron/neuron.spice check-model-neuron
	@echo "== neuron-study-model at $$(date +%T)"
	$(CLUE) neuron-study --netlist build/neuron/neuron.spice --corner tt_3v0_27c tt_3v3_27c tt_3v6_27c --samples 0 \
		--out build/neuron-study-tt --plot build/neuron-study-tt/rate.png $(if $(JOBS),--jobs $(JOBS))
	$(CLUE) neuron-study --netlist build/neuron/neuron.spice --corner tt_3v0_27c tt_3v3_27c tt_3v6_27c --samples 0 \
		--ota-model build/views/ota_neuron.spice --osdi build/views/ota_neuron.osdi \
		--out build/neuron-study-model --plot build/neuron-study-model/rate.png $(if $(JOBS),--jobs $(JOBS))

# The OTA's xschem symbol, from the ports of the design
.PHONY: symbol check-symbol
symbol: $(VENV)/installed
	$(CLUE) symbol --out views/ota.sym

# The committed symbol must be the writer's own
check-symbol: $(VENV)/installed
	@echo "== check-symbol at $$(date +%T)"
	$(CLUE) symbol --out build/views/ota.sym
	diff -u views/ota.sym build/views/ota.sym

check-slewing: $(VENV)/installed
	@echo "== check-slewing at $$(date +%T)"
	$(CLUE) check-slewing --design design/ota.toml --out build/slewing

check-offset: $(TABLES)/done
	@echo "== check-offset at $$(date +%T)"
	$(CLUE) check-offset --design design/ota.toml --out build/offset

signoff: netlist layout
	@echo "== signoff run signoff/ota.toml at $$(date +%T)"
	signoff run signoff/ota.toml

# The neuron on its schematic, after the OTA's run
signoff-neuron: netlist
	@echo "== signoff run signoff/neuron.toml at $$(date +%T)"
	signoff run signoff/neuron.toml

# The extracted step figures against I3/CL and the ac UGB, from the last sign-off run
crosscheck: $(VENV)/installed
	@echo "== crosscheck at $$(date +%T)"
	$(CLUE) crosscheck --folder build/signoff/ota --out build/crosscheck

# Every guard ring and dummy of the GDS against the [layout] table of the design file
check-layout: $(BUILD)/ota.gds $(VENV)/installed
	@echo "== check-layout at $$(date +%T)"
	$(CLUE) check-layout --gds $(BUILD)/ota.gds --design design/ota.toml

# 500 mismatch samples of the extracted follower at tt; not part of make test
mc500: netlist layout
	@echo "== mc500 at $$(date +%T)"
	signoff sim signoff/ota.toml offset --corner tt_3v3_27c --samples 500
	$(CLUE) mc-summary --folder build/signoff/ota.sim.offset/spec --corner tt_3v3_27c --samples 500 \
		--csv doc/datasheet/offset_500.csv

# The ac bench at tt on the extracted netlist with light loads, for the datasheet; not part of make test.
# signoff sim exits with 1 when a row misses, as the phase margin must at the lightest loads, so only a
# greater status stops here, and clue light-loads then needs both figures at every load.
.PHONY: light-loads datasheet check-datasheet
light-loads: netlist layout
	@echo "== light-loads at $$(date +%T)"
	status=0; signoff sim signoff/ota.toml ac --corner tt_3v3_27c --at cload=0.65p,1p,1.5p,2p,3p \
		--out build/light-loads || status=$$?; test $$status -le 1
	$(CLUE) light-loads --values build/light-loads/spec/values.csv --out doc/datasheet/light_loads.csv

# The datasheet from the last whole sign-off run, with plots from reruns of its ac and step decks
datasheet: $(VENV)/installed
	$(CLUE) datasheet --run build/signoff/ota --out doc/datasheet.md --plots doc/datasheet

# Every section and figure of the datasheet from this run. The numbers are not held against the committed
# page, because another machine may differ from it in the last digit.
check-datasheet: $(VENV)/installed
	@echo "== check-datasheet at $$(date +%T)"
	$(CLUE) datasheet --run build/signoff/ota --out build/datasheet/datasheet.md --plots build/datasheet/datasheet

# The Verilog-A model from the last sign-off run at tt, the schematic operating point and the poles of the tables
.PHONY: model check-model
model: $(TABLES)/done
	$(CLUE) model --run build/signoff/ota --out views/ota.va

# The committed model, compiled with OpenVAF, against the extracted netlist at tt with three loads
check-model: $(TABLES)/done
	@echo "== check-model at $$(date +%T)"
	$(CLUE) check-model --run build/signoff/ota --model views/ota.va --osdi build/views/ota.osdi --out build/model-check

# The neuron's OTA from its schematic at tt with the neuron's load on OUT, with a copy of the run for the unit
# tests, and the committed set held to that schematic with the neuron's load, twice that and 100 kohm to VDD/2
.PHONY: model-neuron check-model-neuron
model-neuron: $(TABLES)/done
	$(CLUE) model --neuron --run build/model-neuron/schematic --out views/ota_neuron.va \
		$(if $(JOBS),--jobs $(JOBS))
	cp build/model-neuron/schematic/spec/values.csv tests/cases/model_neuron/run/spec/values.csv
	cp build/model-neuron/schematic/inputs.json tests/cases/model_neuron/run/inputs.json

check-model-neuron: $(TABLES)/done
	@echo "== check-model-neuron at $$(date +%T)"
	$(CLUE) check-model --neuron --model views/ota_neuron.va --osdi build/views/ota_neuron.osdi --out build/model-neuron-check \
		$(if $(JOBS),--jobs $(JOBS))

unit: netlist layout $(HDL21_VENV)/installed
	@echo "== unit tests at $$(date +%T)"
	$(PYTHON) -m pytest -q

test: unit check-layout check-devices-doc check-sizing check-symbol check-prediction check-slewing check-offset signoff crosscheck check-datasheet check-model check-model-neuron signoff-neuron

clean:
	rm -rf build
