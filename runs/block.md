# Routed block

The routed block is a 16-input completion tree of 15 th22_x1, with an sg13g2_buf_1 on each input and one on the output. Beside it, the same netlist is routed with sg13g2_mux2_1 in place of each th22_x1 (A0 and S on A, A1 on B, X on Y). That mux computes A and B on the same nets, so it shows how a kit cell routes under the same configuration. Both floorplans are set by utilisation, so the mux2_1 block has the smaller core.

The figures come from `make block NUM_CORES=4` and then `make block-mux2 NUM_CORES=4`, run on 2026-12-22 on this project's build machine with 8 cores, of which the flow used 4. The working tree was commit 97a4ade with the block files not yet committed, and build/ held th22_x1 as that commit draws it (14 sites, 6.72 by 3.78 um), with its GDS and LEF equal to a fresh `make layouts` of the commit. The tools were OpenROAD 26Q2 with OpenROAD-flow-scripts from /opt/orfs/flow, KLayout 0.30.8 and signoff 1.6c. Cell counts, areas and wire lengths are what block/figures.py wrote to build/block/figures.txt and build/block_mux2/figures.txt. DRC and LVS are signoff's routed check, run on each block right after it was built.

| figure | th22_x1 block | mux2_1 block |
|---|---|---|
| th22_x1 or sg13g2_mux2_1 | 15 | 15 |
| sg13g2_buf_1 | 17 | 17 |
| sg13g2_fill_1 | 12 | 15 |
| sg13g2_fill_2 | 5 | 8 |
| sg13g2_fill_4 | 13 | 8 |
| sg13g2_fill_8 | 19 | 13 |
| instances in all | 81 | 76 |
| die | 67.72 by 68.08 um (4611.1 um2) | 64.25 by 64.61 um (4151.8 um2) |
| core | 30.24 by 30.24 um (914.5 um2) | 26.40 by 26.46 um (698.5 um2) |
| cell area without fill | 504.4 um2 | 395.5 um2 |
| utilisation | 55.2% | 56.6% |
| Metal2 wire | 264.2 um | 367.1 um |
| Metal3 wire | 262.3 um | 228.8 um |
| Metal4 wire | 57.1 um | 0 |
| Metal1, Metal5, TopMetal1 and TopMetal2 wire | 0 | 0 |
| signal wire in all | 583.6 um | 596.0 um |
| Via1 | 41 | 94 |
| Via2 | 55 | 35 |
| Via3 | 10 | 0 |
| wall time of the make target | 52.2 s | 45.9 s |
| routed check, DRC | 4 V1.a and 3 M2.c1 markers | no violation |
| routed check, LVS | 308 devices match | 248 devices match |

Wire length is the centre line of each routed segment of the signal nets, so the power ring and rails are not in it. It agrees with the totals that the detailed router prints to within 1 um, and the via counts equal its own. Both blocks hold exactly the instances of their netlist plus fill cells. The platform adds no tap or tie cell. Three earlier runs of `make block` on the same views, while the dont_touch hook and the constraint comments were still changing, gave the same figures.

You can repeat the mux2_1 block's DRC and LVS with a copy of signoff/umdril.toml whose `name` is umdril_mux2 and whose `[routed]` names build/block_mux2/. Its uses/th22_x1 item then fails, because that block has no th22_x1.

## What the markers are

Each marker lies on an input finger of a th22_x1, where the router's Via1 overlaps a Via1 cut that the cell draws and its LEF leaves out. The two cuts merge into one that is not 0.19 um square (V1.a), and at three of them the Metal2 no longer encloses the merged cut by the endcap rule (M2.c1).

| instance | pin | marker centre (um) | rules |
|---|---|---|---|
| join1 | B | (21.79, 31.84) | V1.a |
| join4 | A | (23.12, 47.77) | V1.a, M2.c1 |
| join9 | B | (39.92, 28.72) | V1.a, M2.c1 |
| join12 | B | (33.20, 28.72) | V1.a, M2.c1 |

The th22_x1 block also needs 57.1 um of Metal4 where the mux2_1 block needs none. The routing probe traced this to the cell's horizontal Metal2 pins and straps, which block the vertical Metal2 tracks over it. The same straps let the router reach most th22_x1 pins without a Via1 of its own. Of the 41 Via1 in the block, 34 sit on the buffers' pins and 7 on th22_x1 pins, so 38 of the 45 th22_x1 pins are reached on Metal2. Both follow from the cell's Metal2 wiring, which the redrawn th22_x1 moves to poly and Metal1.

The wall time is well inside the block's budget of 4 minutes on 8 cores. The flow's own step times add up to 13 s for the th22_x1 block and 9 s for the mux2_1 block, and the rest is OpenROAD and KLayout starting up and reading the kit for each step. Over four runs of `make block` on the shared machine the wall time ranged from 44.8 s to 52.2 s, and over four of `make block-mux2` from 43.0 s to 50.4 s.
