# Routed block

The routed block began as a 16-input completion tree of 15 th22_x1, with an sg13g2_buf_1 on each input and one on the output, and the tables from the section Runs up to the section on the register cells are of that block. Beside it, the same netlist is routed with sg13g2_mux2_1 in place of each th22_x1 (A0 and S on A, A1 on B, X on Y). That mux computes A and B on the same nets, so it shows how a kit cell routes under the same configuration. Both floorplans are set by utilisation, so the mux2_1 block has the smaller core.

## The 4-bit register stage

Since commit d0153a3 the block is a 4-bit dual-rail register stage inside the completion tree: the tree's eight leaf outputs feed D0 and D1 of four mtdreg2_x1 (the first rank), whose eight Q feed eight mtdreg_x1 (the second rank, one cell for each rail), and each bit's two registered rails join in a th22_x1 on the way to the root. Each rank takes its S0, NSL, KO and NKO from input ports through sg13g2_buf_1. The block is placed at 70% utilisation, and the same netlist at the 55% of the earlier blocks is routed beside it.

| column | run |
|---|---|
| 70% | `make block` inside the `.ci/run` of commit a36bca7 on a fresh clone, 2026-12-23, 8 cores, while other jobs shared the machine, and signoff's routed check in the same run |
| 55% | `make block NUM_CORES=4 CORE_UTILIZATION=55` on a build folder holding the views of the same tree, 2026-12-23, and signoff's routed check on it through a copy of signoff/umdril.toml whose `[routed]` names that folder |
| 70%, old mtdreg_x1 | `make block NUM_CORES=2` on the same netlist with build/ holding mtdreg_x1 as commit 1e84982 drew it (KO and NKO pins over one span), 2026-12-23 |

| figure | 70% | 55% | 70%, old mtdreg_x1 |
|---|---|---|---|
| th22_x1, mtdreg2_x1, mtdreg_x1, sg13g2_buf_1 | 15, 4, 8, 25 | 15, 4, 8, 25 | 15, 4, 8, 25 |
| sg13g2_fill_1, _2, _4, _8 | 17, 16, 15, 13 | 16, 17, 17, 36 | |
| instances in all | 113 | 138 | |
| die | 77.43 by 77.79 um (6023.3 um2) | 82.56 by 82.92 um (6845.0 um2) | |
| core | 39.84 by 37.80 um (1506.0 um2) | 44.64 by 41.58 um (1856.1 um2) | |
| cell area without fill | 1119.5 um2 | 1119.5 um2 | |
| utilisation | 74.3% | 60.3% | |
| Metal2, Metal3, Metal4 wire | 648.2, 720.4, 0 um | 790.2, 488.6, 0 um | |
| signal wire in all | 1368.6 um | 1278.9 um | |
| Via1, Via2 | 179, 118 | 181, 77 | |
| wall time of the make target | 91 s | 70 s | stopped after 38 s |
| routed check, DRC | no violation | no violation | not run |
| routed check, LVS | 626 devices match | 626 devices match | not run |
| result | routed | routed | stopped in global routing's pin access: DRT-0087 for three mtdreg_x1, then DRT-0085 for four |

Every mtdreg_x1 now has an access pattern at every column offset (section Pin access of the README), so the eight of them route at any placement, and the dense block routes in Metal2 and Metal3 only, with 53% more Via2 and 7.0% more signal wire than at 55%. With the old mtdreg_x1 the same netlist stopped before detailed routing. The core is a whole number of sites and rows, so the utilisation lands above the 70% asked for (74.3%), as it did at 55% (60.3%).

## Runs

| column | run |
|---|---|
| th22_x1 | `make block` inside the `.ci/run` of commit 29bba73 on a fresh clone, 2026-12-22, 8 cores. th22_x1 is the redrawn cell of that commit (11 sites, wired in poly and Metal1) |
| mux2_1 | `make block-mux2` in the working tree that became commit 29bba73, 2026-12-22, 8 cores, while pytest and signoff ran beside it |
| th22_x1 before | `make block NUM_CORES=4` on the block files of commit 29bba73 with build/ holding th22_x1 as commit 97a4ade drew it (14 sites, wired in horizontal Metal2), 2026-12-22 |

Cell counts, areas and wire lengths are what block/figures.py wrote to figures.txt in each run's build folder. DRC and LVS are signoff's routed check, run on each block right after it was built (for the mux2_1 block, with a copy of signoff/umdril.toml under build/ whose `[routed]` names build/block_mux2/). The tools were OpenROAD 26Q2 with OpenROAD-flow-scripts, KLayout 0.30.8 and signoff 1.6c.

## Figures

| figure | th22_x1 | mux2_1 | th22_x1 before |
|---|---|---|---|
| th22_x1 or sg13g2_mux2_1 | 15 | 15 | 15 |
| sg13g2_buf_1 | 17 | 17 | 17 |
| sg13g2_fill_1, _2, _4, _8 | 10, 6, 6, 15 | 15, 8, 8, 13 | 12, 5, 13, 19 |
| instances in all | 69 | 76 | 81 |
| die | 65.17 by 65.53 um (4269.9 um2) | 64.25 by 64.61 um (4151.8 um2) | 67.72 by 68.08 um (4611.1 um2) |
| core | 27.36 by 26.46 um (723.9 um2) | 26.40 by 26.46 um (698.5 um2) | 30.24 by 30.24 um (914.5 um2) |
| cell area without fill | 422.8 um2 | 395.5 um2 | 504.4 um2 |
| utilisation | 58.4% | 56.6% | 55.2% |
| Metal2 wire | 293.9 um | 367.1 um | 264.2 um |
| Metal3 wire | 310.6 um | 228.8 um | 262.3 um |
| Metal4 wire | 0 | 0 | 57.1 um |
| Metal1, Metal5, TopMetal1 and TopMetal2 wire | 0 | 0 | 0 |
| signal wire in all | 604.5 um | 596.0 um | 583.6 um |
| Via1, Via2, Via3 | 79, 36, 0 | 94, 35, 0 | 41, 55, 10 |
| wall time of the make target | 38 s | 44 s | 52 s |
| routed check, DRC | no violation | no violation | 4 V1.a and 3 M2.c1 markers |
| routed check, LVS | 338 devices match | 248 devices match | 308 devices match |

The core is a whole number of sites and rows, so its utilisation lands above the 55% asked for when the cells' total width does not fill the rows evenly (58.4% for the 11-site th22_x1). Wire length is the centre line of each routed segment of the signal nets, so the power ring and rails are not in it. tests/test_block.py compares it, layer by layer, with the totals that the detailed router prints, and the via counts with the router's own. Every block holds exactly the instances of its netlist plus fill cells, and the platform adds no tap or tie cell.

The redrawn th22_x1 routes like the kit's mux: no Metal4, and 79 Via1 for the block's 79 signal pins (45 on th22_x1, 34 on the buffers). Its block uses 7% more cell area than the mux2_1 block, because th22_x1 is 11 sites against the mux's 10, and 1.4% more signal wire.

## The block with the register cells

The register cells first joined the block in commit d290267: an mtdreg2_x1 takes the two halves of the tree on D0 and D1, two mtdreg_x1 take its Q0 and Q1, and the root th22_x1 joins their Q. Four more sg13g2_buf_1 drive S0, NSL, KO and NKO from input ports. The figures are those of `make block` inside the `.ci/run` of commit d290267 on a fresh clone, 2026-12-23, 8 cores, and of signoff's routed check in the same run.

| figure | value |
|---|---|
| th22_x1, mtdreg_x1, mtdreg2_x1, sg13g2_buf_1 | 15, 2, 1, 21 |
| sg13g2_fill_1, _2, _4, _8 | 15, 12, 6, 19 |
| instances in all | 91 |
| die | 70.78 by 71.14 um (5035.3 um2) |
| core | 33.12 by 30.24 um (1001.5 um2) |
| cell area without fill | 611.5 um2 |
| utilisation | 61.1% |
| Metal2, Metal3, Metal4 wire | 373.0, 416.8, 0 um |
| signal wire in all | 789.7 um |
| Via1, Via2 | 108, 64 |
| wall time of the make target | 45 s |
| routed check, DRC | no violation |
| routed check, LVS | 418 devices match |

The 54-site mtdreg2_x1 is the widest cell in the rows, so the rows fill less evenly and the utilisation lands at 61.1%. The block still routes in Metal2 and Metal3 only.

## The markers of the earlier cell

Each marker of the 14-site th22_x1 lay on an input finger, where the router's Via1 overlapped a Via1 cut that the cell drew and its LEF left out. The two cuts merged into one that was not 0.19 um square (V1.a), and at three of them the Metal2 no longer enclosed the merged cut by the endcap rule (M2.c1). The cell's horizontal Metal2 pins and straps also blocked the vertical Metal2 tracks over it, which is where the 57.1 um of Metal4 came from. doc/cell_template.md gives the wiring rule that replaced that style, and the generator refuses a description that breaks it.

| instance | pin | marker centre (um) | rules |
|---|---|---|---|
| join1 | B | (21.79, 31.84) | V1.a |
| join4 | A | (23.12, 47.77) | V1.a, M2.c1 |
| join9 | B | (39.92, 28.72) | V1.a, M2.c1 |
| join12 | B | (33.20, 28.72) | V1.a, M2.c1 |

## Time

runs/ci_time.md gives the block's budget and the time of `make block` in CI on 8 and 2 cores. In the 8-core run, the 19 steps whose logs state an elapsed time add up to 13.0 s of the 38 s. The rest is not broken down here.
