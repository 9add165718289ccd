# CI time

The latest times come from two runs of `.ci/run` on fresh clones of commit d290267, on 2026-12-23, on this project's build machine with 8 cores: one with every core, and one under `taskset -c 0,1`, so that `nproc` gave 2, the flow started two workers and the block was routed with NUM_CORES 2. Each part is the wall time between the step banners that `make test` prints, rounded to whole seconds. The 2-core run shares its machine's memory and caches with the idle cores, so a real 2-core machine may be slower.

| part | 8 cores, d290267 | 2 cores, d290267 | 8 cores, 29bba73 | 2 cores, 29bba73 | budget, 8 cores | budget, 2 cores |
|---|---|---|---|---|---|---|
| install | 1 s | 1 s | 2 s | 1 s | 2 min, with layouts and extraction | 4 min, with layouts and extraction |
| layouts and extraction (final and start) | 2 s | 3 s | 2 s | 2 s | see install | see install |
| characterisation, two corners | 213 s | 586 s | 48 s | 46 s | 6 min | 20 min |
| views | 0 s | 1 s | 0 s | 1 s | | |
| block | 45 s | 49 s | 38 s | 34 s | 4 min | 8 min |
| pytest, both parts | 48 s | 53 s | 35 s | 33 s | 2 min | 5 min |
| signoff run, with three faults and the routed check | 52 s | 108 s | 14 s | 38 s | 6 min | 18 min |
| whole of `make test` | 361 s | 801 s | 139 s | 155 s | 20 min | 55 min |

At commit d290267 the library holds th22_x1, mtdreg_x1 and mtdreg2_x1. Characterisation runs the tables of each cell and corner as one ngspice process and each constraint search as another, so it now uses every core. The tables of mtdreg2_x1 took longest, 212 s (typical) and 208 s (slow) in the 8-core run, and the whole step took about half the 2-core budget on 2 cores. The eight cells still to come are gates with fewer states than the registers, but characterisation will pass the 6-minute line on 8 cores before they are all in, and an issue that adds them must say so. The block holds 39 cells and 52 fill cells, and routed to the same figures on 2 cores as on 8 (equal build/block/figures.txt).

At commit 29bba73 only th22_x1 was characterised, in one ngspice process for each corner, so it took as long on 2 cores as on 8.
