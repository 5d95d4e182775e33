# CI time

CI must finish within 60 minutes on a machine with 2 cores. `.ci/run` prints the time at the start of each stage, and `signoff` prints the time of each of its checks. The table below is the whole of `.ci/run` on a fresh clone of main with an empty HOME, once on all 8 cores of this machine and once held to 2 cores with `taskset -c 0,1`. Both runs were made on 2026-12-25 at the commit that prints the sweep's progress, the one before this page.

| Stage | 8 cores | 2 cores |
|---|---|---|
| venv and Python packages (`make venv`) | 18 s | 15 s |
| device sweeps, 30 ngspice runs (`make tables`) | 43 s | 143 s |
| netlist and layout from source | 1 s | 1 s |
| unit tests | 22 s | 23 s |
| signoff: lvs | 2 s | 2 s |
| signoff: drc (KLayout deck and Magic) | 5 s | 6 s |
| signoff: pex | 8 s | 9 s |
| signoff: spec, ac and op at five corners | 34 s | 66 s |
| signoff: three layout faults | 10 s | 15 s |
| whole run | 2 min 24 s | 4 min 41 s |

The check that doc/devices.md is the page that the sweeps give runs between the unit tests and the sign-off and is not timed on its own. signoff runs lvs and drc side by side, so their times overlap. The spec stage runs ten simulations of the extracted netlist. Both benches pass `.options klu` to ngspice, which solved the extracted resistor network of the op sweep in 12 s against 33 s with the default solver on the same deck. The sweeps spread over every core that the machine has, one ngspice run per core, so they take about three times as long on 2 cores. The sizing, the step and offset benches and the remaining fault entries are not built yet, and each will add its stage here when it lands.
