# CI time

CI must finish within 60 minutes on a machine with 2 cores. When you run `.ci/run`, it prints the time at the start of each stage, the check targets of `make test` print the clock as each starts, and `signoff` prints the time of each of its checks. The table below is the whole of `.ci/run` on fresh clones of main with an empty HOME. At commit 84ce6e4, which split the lif bench by input current, and at commit b03c10a, which added the neuron study and the model of the neuron's OTA, it was run twice at once, on 2026-12-26: once held to cores 2 to 7 and once to cores 0 and 1 with `taskset`, which you can use to repeat the 2-core column. The column of commit a58cc4e is the 2-core run before the views, the models and the neuron.

| Stage | 6 cores, 84ce6e4 | 2 cores, 84ce6e4 | 6 cores, b03c10a | 2 cores, b03c10a | 2 cores, a58cc4e |
|---|---|---|---|---|---|
| venv and Python packages (`make venv`) | 19 s | 19 s | 18 s | 17 s | 14 s |
| Hdl21 venv (`make venv-hdl21`) | 23 s | 23 s | 20 s | 20 s | 18 s |
| device sweeps, 30 ngspice runs (`make tables`) | 84 s | 148 s | 63 s | 124 s | 136 s |
| netlist and layout from source | 4 s | 4 s | 3 s | 3 s | 2 s |
| layout check (`make check-layout`) | 1 s | under 1 s | 1 s | 1 s | 1 s |
| unit tests | 274 s | 276 s | 218 s | 218 s | 75 s |
| check-devices-doc, check-sizing, check-symbol, check-prediction, check-slewing, check-offset | 127 s | 154 s | 119 s | 155 s | 116 s |
| signoff of the OTA: lvs, drc and pex | 16 s | 17 s | 16 s | 18 s | 19 s |
| signoff of the OTA: spec, eight benches at five corners and 30 offset samples | 166 s | 437 s | 162 s | 445 s | 443 s |
| signoff of the OTA: faults (47; 43 at a58cc4e) | 242 s | 397 s | 246 s | 374 s | 370 s |
| crosscheck | about 4 s | about 5 s | about 4 s | about 5 s | about 5 s |
| check-datasheet | 40 s | 49 s | 40 s | 47 s | not yet built |
| check-model | 46 s | 97 s | 45 s | 93 s | not yet built |
| check-model-neuron | 21 s | 44 s | 21 s | 51 s | not yet built |
| signoff of the neuron: spec, the lif benches and the loop bench at seven corners and 30 mismatch samples | 261 s | 649 s | 429 s | 1144 s | not yet built |
| signoff of the neuron: faults (7) | 195 s | 194 s | 440 s | about 418 s | not yet built |
| whole run | 25 min 10 s | 41 min 38 s | 30 min 32 s | 51 min 56 s | 19 min 41 s |

The 2-core run at 84ce6e4 leaves about 18 minutes of the budget. The neuron's sign-off took 14 minutes of it on 2 cores, against 26 at b03c10a, because signoff runs a whole deck for every mismatch sample and every fault. With the lif bench split into lif (100 nA), lif_1n and lif_1u, the 30 samples of rate_spread run only the 100 nA bench, and the runt-guard fault replays only the 1 nA bench at its seven corners, one run at a time, in about 3 minutes on any number of cores. On 2 cores one run of lif takes 28 s to 32 s, of lif_1n 24 s to 25 s and of lif_1u 5 s to 6 s (the time from a run's deck to the last line of its log in the spec stage), where one run of the single bench took 56 s to 73 s at b03c10a. The unit tests grew by about 1 minute at 84ce6e4. Of that, tests/test_lif_bench.py took 114 s against 81 s before the split, each run alone on free cores, because its stand-in runs tripled. Commit 54180b8 runs the stand-in without the kit's models, which it does not use, and its stand-in cases then took 5 s in all against about 50 s. The rest of the growth was not traced, and 54180b8 was not timed in a 2-core CI run.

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
