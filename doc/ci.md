# CI time

CI must finish within 60 minutes on a machine with 2 cores. When you run `.ci/run`, it prints the time at the start of each stage, the check targets of `make test` print the clock as each starts, and `signoff` prints the time of each of its checks. The table below is the whole of `.ci/run` on fresh clones of main with an empty HOME. At commit b03c10a, which added the neuron study and the model of the neuron's OTA, it was run twice at once on 2026-12-26: once held to cores 2 to 7 and once to cores 0 and 1 with `taskset`, which you can use to repeat the 2-core column. The 2-core run of commit 919e2cb, the neuron's first landing, was made the same day while five runs of the neuron study used other cores. The column of commit a58cc4e is the 2-core run before the views, the models and the neuron.

| Stage | 6 cores, b03c10a | 2 cores, b03c10a | 2 cores, 919e2cb | 2 cores, a58cc4e |
|---|---|---|---|---|
| venv and Python packages (`make venv`) | 18 s | 17 s | 16 s | 14 s |
| Hdl21 venv (`make venv-hdl21`) | 20 s | 20 s | 21 s | 18 s |
| device sweeps, 30 ngspice runs (`make tables`) | 63 s | 124 s | 132 s | 136 s |
| netlist and layout from source | 3 s | 3 s | 3 s | 2 s |
| layout check (`make check-layout`) | 1 s | 1 s | 1 s | 1 s |
| unit tests | 218 s | 218 s | 179 s | 75 s |
| check-devices-doc, check-sizing, check-symbol, check-prediction, check-slewing, check-offset | 119 s | 155 s | 146 s | 116 s |
| signoff of the OTA: lvs, drc and pex | 16 s | 18 s | 17 s | 19 s |
| signoff of the OTA: spec, eight benches at five corners and 30 offset samples | 162 s | 445 s | 421 s | 443 s |
| signoff of the OTA: faults (47; 43 at a58cc4e) | 246 s | 374 s | 351 s | 370 s |
| crosscheck | about 4 s | about 5 s | about 5 s | about 5 s |
| check-datasheet | 40 s | 47 s | 49 s | not yet built |
| check-model | 45 s | 93 s | 85 s | not yet built |
| check-model-neuron | 21 s | 51 s | not yet built | not yet built |
| signoff of the neuron: spec, lif and loop benches at seven corners and 30 mismatch samples | 429 s | 1144 s | 1134 s | not yet built |
| signoff of the neuron: faults (7; 6 at 919e2cb) | 440 s | about 418 s | 436 s | not yet built |
| whole run | 30 min 32 s | 51 min 56 s | 49 min 39 s | 19 min 41 s |

The 2-core run at b03c10a leaves about 8 minutes of the budget. Most of the growth since a58cc4e is the neuron's sign-off (26 minutes on 2 cores) and the unit tests, which now run the short form of the neuron study, the neuron's own benches on stand-ins and the model of the neuron's OTA against its schematic. The neuron's fault stage takes about 7 minutes on any number of cores, because signoff replays the rate_1n row of neuron_runt_guard_removed at its seven corners one run at a time. The neuron's spec stage spreads over the cores, and its 37 runs of the lif bench (seven corners and 30 samples) take 56 s to 73 s each in these runs. The time of the last neuron fault stage on 2 cores is the whole run less the clock at the start of the neuron's sign-off and its spec stage, so it is rounded.

The crosscheck time is read from the clock printed at its start and the time of the next stage, so it is rounded. signoff runs lvs and drc side by side, so their times overlap. The sweeps and the spec stage spread over the cores, one ngspice run per core that the process may run on. The spec stage runs 30 offset samples at tt and every other bench at each of the five corners on the extracted netlist. The benches run with `.options klu`, because KLU solves the extracted resistor network about three times faster than ngspice's default sparse solver (12 s against 33 s for the op sweep). The noise bench runs without it, because ngspice refuses a noise analysis under KLU. The fault stage replays the two slew rows for the tail-halved fault, reruns LVS or DRC for the three layout faults, and runs a command in a copy of the project for each of the others: `make check-prediction`, `make check-layout` or the unit tests of the check that the fault plants into, each of which takes a few seconds once the copy is made.

The time of one run of each bench on the extracted netlist, on one core each, is taken from the run folders of the spec stage in the 8-core and 2-core runs of commit a58cc4e (the time from a run's deck to the last line of its log). On 8 cores eight runs went at once, and each took longer than with two at a time; the cause was not studied.

| Bench | One corner, 8 cores | One corner, 2 cores |
|---|---|---|
| ac | 18 s to 22 s | 11 s to 13 s |
| step | 74 s to 84 s | 49 s to 65 s |
| swing, a 4 ms ramp | 28 s to 30 s | 24 s to 26 s |
| noise, without KLU | 20 s to 31 s | 18 s to 29 s |
| cmrr | 4 s to 11 s | 4 s to 11 s |
| psrr | 6 s to 15 s | 5 s to 12 s |
| offset, 30 samples at tt | 132 s in all, 4.4 s a sample | 99 s in all, 3.3 s a sample |

You run `make mc500` by hand, because it is not part of CI. It ran 500 offset samples in 5 min 22 s on 8 cores. A dc sweep of the swing stage on the extracted netlist took 13 to 25 minutes a corner, which is why the swing bench ramps its input instead.
