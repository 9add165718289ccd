# CI time

The latest times come from runs of `.ci/run` on fresh clones, on 2026-12-23, on this project's build machine with 8 cores. Commit 7e177af ran twice at once, under `taskset -c 0,1` (so that `nproc` gave 2, the flow started two workers and the block was routed with NUM_CORES 2) and under `taskset -c 2-7` (6 cores). Commit 6cdaf26 ran alone with every core. It differs from 7e177af in two refactors of the benches, which left every value in signoff's spec/values.csv equal in the three runs, and in its tests (it also ran the tables bench on the extracted netlist in pytest, and ran mtdreg2_x1's typical cycle bench twice). Each part is the wall time between the step banners that `make test` prints, rounded to whole seconds. The runs share their machine's memory and caches with the other cores, so a real 2-core machine may be slower.

| part | 8 cores, 6cdaf26 | 6 cores, 7e177af | 2 cores, 7e177af | 8 cores, d290267 | 2 cores, d290267 | budget, 8 cores | budget, 2 cores |
|---|---|---|---|---|---|---|---|
| install | 2 s | 1 s | 1 s | 1 s | 1 s | 2 min, with layouts and extraction | 4 min, with layouts and extraction |
| layouts and extraction (final and start) | 3 s | 3 s | 3 s | 2 s | 3 s | see install | see install |
| characterisation, typical and slow corners | 216 s | 230 s | 687 s | 213 s | 586 s | 8 min | 25 min |
| views | 0 s | 1 s | 0 s | 0 s | 1 s | | |
| block | 46 s | 53 s | 48 s | 45 s | 49 s | 3 min | 6 min |
| pytest, both parts | 242 s | 205 s | 191 s | 48 s | 53 s | 2 min | 5 min |
| signoff run, with four faults, the routed check and benches at three corners | 228 s | 367 s | 709 s | 52 s | 108 s | 4 min | 15 min |
| whole of `make test` | 737 s | 860 s | 1639 s | 361 s | 801 s | 20 min | 58 min |

The budgets are the project's for three corners. At commit 7e177af the specification names the fast corner fast_1p32V_m40C, and every bench runs there, but only the typical and slow corners have Liberty, so characterisation still covers two corners. The register cycle benches (mtdreg_x1_cycle and mtdreg2_x1_cycle) and the tables bench now run at three corners inside `signoff run`, and the stretch row mtdreg2_x1_gap_mismatch runs mtdreg2_x1's cycle bench 30 times at the typical corner. On 2 cores the spec check took 488 s and the faults check 221 s, because the cut_ko fault builds the layouts and runs the tables bench again. The signoff run stays inside its 2-core line and passes its 8-core line when another CI run shares the machine (367 s on 6 cores).

pytest passes its 8-core line: 205 s on 6 cores and 191 s on 2, against 2 minutes (it stays inside the 5-minute line on 2 cores). Most of its tests run one ngspice process at a time, so more cores help little. The largest parts are the tables bench on the schematic netlist at two corners side by side (66 s), the shifted_window fault planted in a copy and run on mtdreg2_x1 (15 s), the phase-gap test with unequal loads (14 s) and the pair bench run as signoff runs it (14 s). The 6cdaf26 run also ran the tables bench on the extracted netlist in pytest, which signoff's spec check already runs at every corner, so that test was removed.

At commit d290267 the library holds th22_x1, mtdreg_x1 and mtdreg2_x1. Characterisation runs the tables of each cell and corner as one ngspice process and each constraint search as another, so it now uses every core. The tables of mtdreg2_x1 took longest, 212 s (typical) and 208 s (slow) in the 8-core run, and the whole step took about half the 2-core budget on 2 cores. The eight cells still to come are gates with fewer states than the registers, but characterisation will pass the 6-minute line on 8 cores before they are all in, and an issue that adds them must say so. The block holds 39 cells and 52 fill cells, and routed to the same figures on 2 cores as on 8 (equal build/block/figures.txt).

At commit 29bba73 only th22_x1 was characterised, in one ngspice process for each corner, so it took as long on 2 cores as on 8.
