# CI time

These times come from two runs of `.ci/run` on fresh clones of commit 29bba73, on 2026-12-22, on this project's build machine with 8 cores. The 8-core run used every core. The 2-core run ran under `taskset -c 0,1`, so `nproc` gave 2, the flow started two workers and the block was routed with NUM_CORES 2. Each part is the wall time between the step banners that `make test` prints, rounded to whole seconds. The 2-core run shares its machine's memory and caches with the idle cores, so a real 2-core machine may be slower.

| part | measured, 8 cores | measured, 2 cores | budget, 8 cores | budget, 2 cores |
|---|---|---|---|---|
| install | 2 s | 1 s | 2 min, with layouts and extraction | 4 min, with layouts and extraction |
| layouts and extraction (final and start) | 2 s | 2 s | see install | see install |
| characterisation, two corners | 48 s | 46 s | 6 min | 20 min |
| views | 0 s | 1 s | | |
| block | 38 s | 34 s | 4 min | 8 min |
| pytest | 35 s | 33 s | 2 min | 5 min |
| signoff run, with two faults and the routed check | 14 s | 38 s | 6 min | 18 min |
| whole of `make test` | 139 s | 155 s | 20 min | 55 min |

Only th22_x1 is characterised, in one ngspice process for each corner, so characterisation takes as long on 2 cores as on 8. It grows with each cell: about 50 s for each cell and corner on one core, which for the eleven cells at two corners comes to about 9 minutes on 2 cores. The block holds 32 cells and 37 fill cells, and routed the same on 2 cores as on 8 (equal figures in build/block/figures.txt).
