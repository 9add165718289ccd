# Umdril

Umdril is a cell library for dual-spacer dual-rail asynchronous datapaths (MTD3L) on IHP SG13G2. It is meant for you if you design side-channel-resistant crypto blocks, where each bit travels on two rails and every DATA phase is followed by a spacer that is either all-zero or all-one. The library holds C-elements, threshold gates with sleep, a sleepable register rail and a spacer generator. Every cell is drawn by the project's Python flow from a table of the kit's design rules, and every device is an `sg13_lv_nmos` or `sg13_lv_pmos` at 1.2 V.

## Cells

Each cell sits in the kit's 3.78 um row, abuts the kit's own cells and has the supplies VDD and VSS.

| cell | function | inputs | outputs | status |
|---|---|---|---|---|
| th22_x1 | C-element, Y rises when A and B are 1 and falls when both are 0 | A B | Y | drawn, signed off for drc, abutment, lvs, pex, lef, original and logic |
| th22_x2 | th22_x1 with twice the output drive | A B | Y | not built yet |
| th22r_x1 | th22_x1 with an active-high reset to 0 | A B RST | Y | not built yet |
| th22n_x1 | inverting C-element, makes ko from a completion tree | A B | YN | not built yet |
| th44_x1 | four-input C-element (TH44 with hysteresis) | A B C D | Y | not built yet |
| th12s_x1 | TH12 (A + B) with sleep to 0 | A B S | Y | not built yet |
| th23s_x1 | TH23 (AB + AC + BC) with sleep to 0 | A B C S | Y | not built yet |
| th33s_x1 | TH33 (ABC) with sleep to 0 | A B C S | Y | not built yet |
| mtdreg_x1 | sleepable register rail with ko gating | D KO NKO S0 NSL | Q | not built yet |
| mtdreg2_x1 | dual-rail register bit made of two mirrored rails | D0 D1 KO NKO S0 NSL | Q0 Q1 | not built yet |
| spgen_x1 | spacer generator that remembers the previous spacer | KO RST | S0 S1 NSL KOR NKOR | not built yet |

th22_x1 is 14 sites wide (6.72 um by 3.78 um, 25.40 um2, as `signoff run` reports it), against 9.07 um2 for the kit's sg13g2_and2_1. Its set and reset stacks are twice the kit's x1 widths and take two fingers each, so the cell holds 16 drawn transistors for its 12 devices. Wiring inside the cell uses Metal1 and Metal2, and doc/cell_template.md describes the template.

While S is 1, the output of a gate with the s suffix is 0. These gates have no hysteresis, because the sleep resets them.

## Where things live

| folder | contents |
|---|---|
| cdl/ | netlists of the cells (committed) |
| lef/ | abstracts for place and route (committed) |
| verilog/ | functional models of the cells (committed) |
| lib/ | Liberty at each corner, once characterisation is built |
| doc/datasheets/ | one-page datasheets, once characterisation is built |
| build/ | everything the flow builds, including layouts, extracted netlists and sign-off reports |
| rules/sg13g2.toml | the kit's design rules that the generator draws from |
| cells/ | one generator source for each cell |
| sizing/ | the committed device sizes of each cell |
| models/ | the Verilog function of each cell |

The committed views in cdl/, lef/ and verilog/ are copies of the ones under build/. After you change a cell, run `make update` to copy them over, and commit the result. Sign-off compares the committed views with the ones just built.

## Building the library

Two commands set up a fresh machine and build everything.

```
make
make test
```

`make` installs the Python packages that the flow and the tests import (klayout, numpy and pytest) into the Python that the Makefile uses, then draws every cell from the committed sizing, extracts the layouts and writes the Verilog views. The drawn layouts go to build/gds/, the netlists to build/cdl/, the abstracts to build/lef/ and the extracted netlists to build/extracted/. The start sizing is drawn beside the final one under build/start/. `make test` does the same, then runs pytest and `signoff run signoff/umdril.toml`. It fails when either of them fails.

You can also run the steps one at a time.

| command | what it does |
|---|---|
| `make install` | installs klayout, numpy and pytest. The flow itself runs from the checkout as `python3 -m umdril` |
| `make layouts` | draws every cell into build/ |
| `make extract` | draws, then extracts the final and the start sizing |
| `make views` | writes build/verilog/ from models/ |
| `make update` | draws, writes the views and copies them into cdl/, lef/ and verilog/ |
| `make signoff` | runs `signoff run signoff/umdril.toml` |
| `make clean` | removes build/ |

`make liberty`, `make block` and `make size` are not built yet. Each of them says so and fails, so that no step claims a view it does not make.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the machine's sign-off command, which judges the drawn cells and runs extraction and the benches |
| ngspice | simulation of the benches and, later, characterisation |
| Magic | parasitic extraction through `signoff extract` |
| netgen | netlist comparison during sign-off |
| KLayout | the kit's DRC decks, and the `klayout` Python module that draws the cells |
| IHP SG13G2 kit | installed as ihp-sg13g2 under `$PDK_ROOT` |

The Python dependencies are klayout and numpy, with pytest for the tests. scipy is needed only by the sizing loop. It is listed as the package's `size` extra, and `make` and `make test` leave it out.

Only a last line of `SIGNOFF PASS` means that the library is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands as an open item in signoff/pending, and the command still exits 0. `SIGNOFF FAIL` exits 1.

## Open items

signoff/pending lists what is not met yet, one row for each item with its reason. Until a cell, bench or fault is built, its rows fail and stay on this list, so the list names everything that is still to come. Sign-off still runs and prints every item on it. When an item passes, remove its row, because sign-off rejects a row under which nothing fails.

## The specification

signoff/umdril.toml is the sign-off configuration. It includes signoff/umdril.limits.toml, the specification, which holds the corners and one row for each figure and cell. That file is a locked copy of the team's specification, and you never edit it. `signoff lock` tells you whether your copy still matches. If you think a limit is wrong, raise it with the team rather than changing the file, and keep paths and lists that follow the implementation in signoff/umdril.toml.
