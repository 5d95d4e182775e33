# CI time

CI must finish within 60 minutes on a machine with 2 cores. `.ci/run` prints the time at the start of each stage, and `signoff` prints the time of each of its checks. The table below is the whole of `.ci/run` on a fresh clone of main with an empty HOME, once on all 8 cores of this machine and once held to 2 cores with `taskset -c 0,1`. Both runs were made on 2026-12-25 at the commit that adds this page's CI stage times, before this page itself was written.

| Stage | 8 cores | 2 cores |
|---|---|---|
| tools and Python packages (venv, pip) | 17 s | 21 s |
| netlist and layout from source | 1 s | 1 s |
| unit tests | 18 s | 18 s |
| signoff: lvs | 5 s | 4 s |
| signoff: drc (KLayout deck and Magic) | 13 s | 12 s |
| signoff: pex | 20 s | 15 s |
| signoff: spec, ac and op at five corners | 100 s | 148 s |
| whole run | 2 min 19 s | 3 min 10 s |

The spec stage runs ten simulations of the extracted netlist. Both benches pass `.options klu` to ngspice, which solved the extracted resistor network of the op sweep in 12 s against 33 s with the default solver on the same deck. The device sweeps, the step and offset benches and the fault entries are not built yet, and each will add its stage here when it lands.
