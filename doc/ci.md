# CI time

CI must finish within 60 minutes on a machine with 2 cores. When you run `.ci/run`, it prints the time at the start of each stage, the check targets of `make test` print the clock as each starts, and `signoff` prints the time of each of its checks. The table below is the whole of `.ci/run` on a fresh clone of main with an empty HOME, once on all 8 cores of this machine and once held to 2 cores with `taskset -c 0,1`, which you can use to repeat the 2-core column. Both runs were made on 2026-12-25 at commit a58cc4e, which added 34 faults of the project's own checks and the sizing's phase-margin step. While the 2-core run went, other simulations ran on the machine's other six cores, so its figures may be a little long. The column of commit d966da2 is the first slice with every bench, for comparison.

| Stage | 8 cores | 2 cores | 2 cores at d966da2 |
|---|---|---|---|
| venv and Python packages (`make venv`) | 15 s | 14 s | 18 s |
| Hdl21 venv (`make venv-hdl21`) | 18 s | 18 s | 21 s |
| device sweeps, 30 ngspice runs (`make tables`) | 61 s | 136 s | 154 s |
| netlist and layout from source | 2 s | 2 s | 3 s |
| layout check (`make check-layout`) | 1 s | 1 s | under 1 s |
| unit tests | 67 s | 75 s | 67 s |
| check-devices-doc, check-sizing, check-prediction, check-slewing, check-offset | 80 s | 116 s | 142 s |
| signoff: lvs | 2 s | 2 s | 2 s |
| signoff: drc (KLayout deck and Magic) | 5 s | 7 s | 5 s |
| signoff: pex | 7 s | 10 s | 12 s |
| signoff: spec, eight benches at five corners and 30 offset samples | 127 s | 443 s | 506 s |
| signoff: faults (43 at a58cc4e, 8 at d966da2) | 236 s | 370 s | 337 s |
| crosscheck | about 5 s | about 5 s | about 4 s |
| whole run | 10 min 12 s | 19 min 41 s | 20 min 54 s |

The crosscheck time is read from the clock printed at its start and the time of the next stage, so it is rounded. signoff runs lvs and drc side by side, so their times overlap. The sweeps and the spec stage spread over the cores, one ngspice run per core that the process may run on. The spec stage runs 30 offset samples at tt and every other bench at each of the five corners on the extracted netlist. The benches run with `.options klu`, because KLU solves the extracted resistor network about three times faster than ngspice's default sparse solver (12 s against 33 s for the op sweep). The noise bench runs without it, because ngspice refuses a noise analysis under KLU. The fault stage replays the two slew rows for the tail-halved fault, reruns LVS or DRC for the three layout faults, and runs a command in a copy of the project for each of the others: `make check-prediction`, `make check-layout` or the unit tests of the check that the fault plants into, each of which takes a few seconds once the copy is made.

The time of one run of each bench on the extracted netlist, on one core each, is taken from the run folders of the spec stage in the two runs above (the time from a run's deck to the last line of its log). On 8 cores eight runs went at once, and each took longer than with two at a time; the cause was not studied.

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
