# CI time

CI must finish within 60 minutes on a machine with 2 cores. When you run `.ci/run`, it prints the time at the start of each stage, the check targets of `make test` print the clock as each starts, and `signoff` prints the time of each of its checks. The table below is the whole of `.ci/run` on a fresh clone of main with an empty HOME, once on all 8 cores of this machine and once held to 2 cores with `taskset -c 0,1`, which you can use to repeat the 2-core column. Both runs were made on 2026-12-25 at commit d966da2, which added the offset, rejection, swing and noise benches and the layout check.

| Stage | 8 cores | 2 cores |
|---|---|---|
| venv and Python packages (`make venv`) | 18 s | 18 s |
| Hdl21 venv (`make venv-hdl21`) | 23 s | 21 s |
| device sweeps, 30 ngspice runs (`make tables`) | 71 s | 154 s |
| netlist and layout from source | 2 s | 3 s |
| layout check (`make check-layout`) | 1 s | under 1 s |
| unit tests | 66 s | 67 s |
| check-devices-doc, check-sizing, check-prediction, check-slewing, check-offset | 102 s | 142 s |
| signoff: lvs | 3 s | 2 s |
| signoff: drc (KLayout deck and Magic) | 8 s | 5 s |
| signoff: pex | 16 s | 12 s |
| signoff: spec, eight benches at five corners and 30 offset samples | 185 s | 506 s |
| signoff: eight faults | 293 s | 337 s |
| crosscheck | about 7 s | about 4 s |
| whole run | 12 min 48 s | 20 min 54 s |

The crosscheck time is read from the clock printed at its start and the time of the next stage, so it is rounded. At d966da2 the sweeps and `clue check-offset` started one ngspice run per core of the machine even when held to 2 cores, eight runs on two cores; they now start one run per core that the process may run on. signoff runs lvs and drc side by side, so their times overlap. The sweeps and the spec stage spread over the cores, one ngspice run per core. The spec stage runs 30 offset samples at tt and every other bench at each of the five corners on the extracted netlist. The benches run with `.options klu`, because KLU solves the extracted resistor network about three times faster than ngspice's default sparse solver (12 s against 33 s for the op sweep). The noise bench runs without it, because ngspice refuses a noise analysis under KLU. The fault stage replays the two slew rows for the tail-halved fault, reruns LVS or DRC for the three layout faults, and runs `make check-prediction` and `make check-layout` in copies of the project for the other three.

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
