# CI time

CI must finish within 60 minutes on a machine with 2 cores. `.ci/run` prints the time at the start of each stage, and `signoff` prints the time of each of its checks. The table below is the whole of `.ci/run` on a fresh clone of main with an empty HOME, once on all 8 cores of this machine and once held to 2 cores with `taskset -c 0,1`. Both runs were made on 2026-12-25 at the commit that re-cuts the fault patches, the one before this page.

| Stage | 8 cores | 2 cores |
|---|---|---|
| tools and Python packages (venv, pip) | 17 s | 24 s |
| netlist and layout from source | 2 s | 3 s |
| unit tests | 20 s | 20 s |
| signoff: lvs | 5 s | 12 s |
| signoff: drc (KLayout deck and Magic) | 15 s | 11 s |
| signoff: pex | 19 s | 24 s |
| signoff: spec, ac and op at five corners | 81 s | 166 s |
| signoff: three layout faults | 16 s | 29 s |
| whole run | 2 min 18 s | 4 min 5 s |

signoff runs lvs and drc side by side, so their times overlap. The spec stage runs ten simulations of the extracted netlist. Both benches pass `.options klu` to ngspice, which solved the extracted resistor network of the op sweep in 12 s against 33 s with the default solver on the same deck. The device sweeps, the step and offset benches and the remaining fault entries are not built yet, and each will add its stage here when it lands.
