# clue

clue sizes analog cells on SKY130 by the classic folded-cascode procedure, corrects the sizes with gm/ID data, and proves each block by simulation, layout and extraction. Its first block is a 3.3 V folded-cascode OTA for leaky integrate-and-fire neurons, built from the kit's `nfet_g5v0d10v5` and `pfet_g5v0d10v5` devices and working from a 3.0 V to 3.6 V rail at -40 C to 125 C. `make` also signs off, on its schematic, the leaky integrate-and-fire neuron built around a copy of the OTA ([Leaky integrate-and-fire neuron](doc/neuron.md)).

## Quick start

You need the tools listed below. On a fresh machine, run these from the repository's root:

```
make         # build the OTA's netlist and layout and sign it off
make test    # run the unit tests and the sign-off
```

`make` first makes the project's venv (.venv, with every Python package that clue needs) and the Hdl21 venv (.venv-hdl21, with hdl21 and sky130-hdl21, which pin their own packages), then writes the netlist (build/ota/ota.spice), the Magic script and its layout (build/ota/ota.tcl, build/ota/ota.gds) and runs `signoff run signoff/ota.toml`. `make test` also sweeps both 5 V devices (build/tables), checks that doc/devices.md, design/ota.toml and doc/prediction.md are what the sweeps and the sizing give, runs the prediction, slewing and offset checks, and after the sign-off holds the extracted step figures against I3/CL and the ac UGB (`make crosscheck`). A block is signed off only when the last line of that run reads `SIGNOFF PASS`. When you see `SIGNOFF OPEN` instead, every check that failed is listed in signoff/pending, the list of open items, which CI prints.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 | the `clue` package and its tests, in a venv that `make` fills with Jinja2, NumPy, Matplotlib, KLayout's Python module and pytest |
| Hdl21 7.0.0 and sky130-hdl21 7.0.0 | the OTA's netlist, in .venv-hdl21, run by `clue netlist` as a subprocess |
| ngspice | every bench and the tests that simulate |
| Magic with the sky130A kit | the layout, from its device generators, in batch mode |
| netgen | LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff` |
| xschem | the symbol views/ota.sym and the testbench views/ota_follower.sch |
| OpenVAF | compiles the Verilog-A model views/ota.va for ngspice in `make check-model` |
| `signoff` | the machine's tested sign-off command: DRC, LVS, extraction and every row of the specification at every corner |

The kit is read from `$PDK_ROOT` (default /opt/pdk), which you set when your kit is installed elsewhere.

## Commands

You can run each `clue` command as `.venv/bin/clue` once `make venv` has made the venv, or through the make target in parentheses.

| Command | Writes |
|---|---|
| `clue sweep` (`make tables`) | build/tables/*.csv, the ngspice sweeps of both 5 V devices at five processes and three temperatures |
| `clue devices-doc` (`make devices-doc`) | doc/devices.md, KN, KP and VTH at every process and temperature, with gm/ID plots |
| `clue size` (`make size`) | design/ota.toml, from the rows, load and supply budget of design/ota_targets.toml and the sweeps: the tail and fold currents in whole reference units, the eight steps of the folded-cascode procedure, the gm/ID correction, the offset budget, the cascode bias branches and the predicted phase margin, with a MIM at OUT where the load alone cannot hold it; it refuses a target over its supply budget and prints the design's guaranteed figures of merit and its least load |
| `clue size --neuron` (`make size-neuron`) | design/ota_neuron.toml and design/neuron.toml, from design/neuron_targets.toml and the sweeps: the membrane and timing capacitors, the leak at threshold, and the neuron's OTA sized for the reset's slew and bandwidth within what the comparator and timer leave of the neuron's supply row, with its phase margin predicted with the reset switch open and closed; it refuses a neuron over its row |
| `clue sizing-study` (`make sizing-study`) | doc/sizing-study.md, from a grid of targets in tests/cases/targets, each sized and simulated on its schematic at three corners with the ac, step and op benches at its own load; not part of `make test` |
| `clue neuron-study` (`make neuron-study`) | build/neuron-study/rate.csv and mismatch.csv and doc/neuron/rate.png, the neuron's spike rate against input current from 0.3 nA to 2 uA at tt, ss and ff, -40 C to 125 C and 3.0 V to 3.6 V against the hand line, with 30 mismatch samples at tt; not part of `make test`, which runs its short form of three currents at tt; `make neuron-study-model` runs it at tt and 27 C on the transistor-level OTA and on views/ota_neuron.va |
| `clue check-prediction` (`make check-prediction`) | both sizings against the ngspice operating point at tt, and the predicted UGB and phase margin against the ac bench at tt, and doc/prediction.md (`make prediction-doc`) |
| `clue check-slewing` (`make check-slewing`) | nothing; fails when a cascode of the output branches starves while the follower slews |
| `clue check-offset` (`make check-offset`) | nothing; fails when the offset budget and 200 mismatch samples of the schematic disagree |
| `clue netlist` (`make netlist`) | build/ota/ota.spice from design/ota.toml, written by Hdl21 in .venv-hdl21; when that venv is absent, `--writer auto` falls back to the Jinja2 template and says so |
| `clue netlist --neuron` (part of `make netlist`) | build/neuron/neuron.spice from design/neuron.toml and design/ota_neuron.toml, written by Hdl21 with the same Jinja2 fallback |
| `clue crosscheck` (`make crosscheck`) | nothing but the operating point in build/crosscheck; reads build/signoff/ota and fails when an extracted slew edge at tt is more than 20 % from its slewing current over CL, or the ac UGB at any corner more than 15 % from the step bench's small-step figure |
| `clue layout` | build/ota/ota.tcl, the batch Magic script, drawn from design/ota.toml with the rows, rings and dummies of its [layout] table, and build/ota/ota.layout.json, which declares the rings and dummies drawn |
| `make layout` | build/ota/ota.gds, by running the script in Magic with the kit's magicrc |
| `clue check-layout` (`make check-layout`) | nothing; finds every guard ring and dummy of build/ota/ota.gds from its shapes and nets with KLayout, and fails when they, or the arrangement of a matched line, differ from the [layout] table of design/ota.toml |
| `make signoff` | the sign-off report in build/signoff/ota/ |
| `make signoff-neuron` | the neuron's sign-off report on its schematic in build/signoff/neuron/; part of `make` and `make test`, after the OTA's run |
| `make mc500` | 500 mismatch samples of the offset bench on the extracted netlist at tt, through `signoff sim`, in build/signoff/ota.sim.offset/; not part of `make test` |
| `clue mc-summary` | nothing, or with --csv the 500 sample values (doc/datasheet/offset_500.csv, which `make mc500` writes); prints the sigma, the worst sample and the share within 3 mV of that run, and fails when its sigma is not the one that signoff printed |
| `make light-loads` | doc/datasheet/light_loads.csv, the ac bench at tt on the extracted netlist at 0.65 pF to 3 pF, through `signoff sim` and `clue light-loads`; not part of `make test` |
| `clue datasheet` (`make datasheet`) | doc/datasheet.md and its plots in doc/datasheet, from the last whole sign-off run, the Monte Carlo samples and the light-load table; `make check-datasheet` writes it into build/datasheet in `make test` |
| `clue symbol` (`make symbol`) | views/ota.sym, the xschem symbol; `make check-symbol` holds the committed one to it in `make test` |
| `make lef` | views/ota.lef, copied from the build/ota/ota.lef that `make layout` writes |
| `clue model` (`make model`) and `clue check-model` (`make check-model`) | views/ota.va, the Verilog-A model, from the last sign-off run at tt and the schematic operating point; `clue check-model` writes build/views/ota.osdi and its runs in build/model-check, and fails when the committed model is not the writer's or misses the extracted netlist's DC gain, UGB, phase margin or a slew edge at tt with 3 pF, 1.5 pF or 3 pF and 100 kohm, and with `--study CORNER` it prints the same table at other corners |
| `clue model --neuron` (`make model-neuron`) and `clue check-model --neuron` (`make check-model-neuron`) | views/ota_neuron.va, the Verilog-A model of the neuron's OTA (module ota_neuron_behavioural, placed as ota_neuron), from the ac, step, offset, swing and op benches on the schematic of design/ota_neuron.toml at tt with its 5 uA reference and the 171.4 fF that the neuron puts on OUT, run in build/model-neuron/schematic; `clue check-model --neuron` writes build/views/ota_neuron.osdi and the subcircuit build/views/ota_neuron.spice that places it, and fails when the committed model is not the writer's or misses the schematic's DC gain, UGB, phase margin or a slew edge at tt with the neuron's load, twice that, or the neuron's load and 100 kohm |

## The OTA

The OTA is an NMOS-input, single-ended folded cascode with a wide-swing bottom mirror and its own bias network, fed by a 10 uA reference current. You will find the circuit, its sizing, the layout and the signed-off figures in [Folded-cascode OTA](doc/ota.md), and the faults found in its plan and how each is covered in [Design review of the OTA plan](doc/design_review.rst). [Own checks and their faults](doc/checks.md) lists the faults that every sign-off plants in the design and in clue's own checks.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |
| INP | input | non-inverting input, 1.4 V to VDD - 0.6 V. The gain rows are taken at VDD/2, and with a 3.0 V supply the DC gain fails 55 dB near VDD - 0.6 V. |
| INN | input | inverting input |
| OUT | output | needs a load of 3 pF or more to ground, because the load compensates the amplifier |
| IBIAS | input | 10 uA sunk from an external reference; with IBIAS open, no branch carries current and OUT is undefined |

## Views

You place and abut the OTA from the views below, each made from the block's own sources and results. CI makes each of them again into build/ and checks it against the block.

| View | What it is | Made by | Checked by |
|---|---|---|---|
| views/ota.sym | xschem symbol, pins in the subcircuit's port order | `clue symbol` (`make symbol`) from the port table | `make check-symbol`, and tests/test_views.py, which netlists views/ota_follower.sch in batch xschem and runs it to an operating point with OUT within 10 mV of INP |
| views/ota_follower.sch | xschem testbench: the symbol as a unity-gain follower with 3 pF on OUT and the 10 uA reference | by hand | tests/test_views.py |
| views/ota.lef | LEF of the block, each pin on the metal3 shape of its label and the rest of the metal under OBS | Magic's `lef write` in `make layout`, copied by `make lef` | signoff's lef check and its rebuilt check against build/ota/ota.lef |
| doc/datasheet.md and doc/datasheet/*.png | datasheet: ports, every row at every corner with its margin, figures of merit, area, load range, Bode and step plots and the offset histogram | `clue datasheet` (`make datasheet`) from the last whole sign-off run | `make check-datasheet`, which writes it into build/datasheet and fails on a missing section or figure |
| views/ota.va | Verilog-A model, compiled with OpenVAF and loaded in ngspice with `pre_osdi`: the non-dominant poles, the offset, a transconductance limited to each edge's slewing current into the OTA's own capacitance, the input range, the swing limits and the supply current, at tt | `clue model` (`make model`) from the last sign-off run and the schematic operating point | `make check-model`, which compiles it into build/views/ota.osdi and holds it to the extracted netlist at tt with three loads |
