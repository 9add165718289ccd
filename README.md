# Umdril

Umdril is a cell library for dual-spacer dual-rail asynchronous datapaths (MTD3L) on IHP SG13G2. It is meant for you if you design side-channel-resistant crypto blocks, where each bit travels on two rails and every DATA phase is followed by a spacer that is either all-zero or all-one. The library holds C-elements, threshold gates with sleep, a sleepable register rail and a spacer generator. Every cell is drawn by the project's Python flow from a table of the kit's design rules, and every device is an `sg13_lv_nmos` or `sg13_lv_pmos` at 1.2 V.

## Cells

Each cell sits in the kit's 3.78 um row, abuts the kit's own cells and has the supplies VDD and VSS.

| cell | function | inputs | outputs | status |
|---|---|---|---|---|
| th22_x1 | C-element, Y rises when A and B are 1 and falls when both are 0 | A B | Y | drawn and characterised at the typical and slow corners, in the routed block. Its cycle bench passes at every corner. Its sizing row is open (signoff/pending) |
| th22_x2 | th22_x1 with twice the output drive | A B | Y | not built yet |
| th22r_x1 | th22_x1 with an active-high reset to 0 | A B RST | Y | not built yet |
| th22n_x1 | inverting C-element, makes ko from a completion tree | A B | YN | not built yet |
| th44_x1 | four-input C-element (TH44 with hysteresis) | A B C D | Y | not built yet |
| th12s_x1 | TH12 (A + B) with sleep to 0 | A B S | Y | not built yet |
| th23s_x1 | TH23 (AB + AC + BC) with sleep to 0 | A B C S | Y | not built yet |
| th33s_x1 | TH33 (ABC) with sleep to 0 | A B C S | Y | not built yet |
| mtdreg_x1 | sleepable register rail with ko gating | D KO NKO S0 NSL | Q | drawn and characterised at the typical and slow corners, in the routed block. Its cycle bench passes at every corner. Its sizing row is open (signoff/pending) |
| mtdreg2_x1 | dual-rail register bit made of two mirrored rails | D0 D1 KO NKO S0 NSL | Q0 Q1 | drawn and characterised at the typical and slow corners, in the routed block. Its cycle and tables benches pass at every corner. Its area, its device count and its sizing row are open (signoff/pending) |
| spgen_x1 | spacer generator that remembers the previous spacer | KO RST | S0 NS0 S1 NSL KOR NKOR | not built yet |

th22_x1 is 11 sites wide (5.28 um by 3.78 um, 19.96 um2, as `signoff run` reports it), against 9.07 um2 for the kit's sg13g2_and2_1. Its set and reset stacks are twice the kit's x1 widths and take two fingers each, with the inputs in opposite order in the two fingers, so that A and B each sit once next to the output node. Its keeper is split into one series branch per input. The cell holds 18 drawn transistors for its 14 devices. It is wired in poly and Metal1 only, as the kit's cells are, and the cell template guide describes the template and its wiring rule.

mtdreg_x1 is one rail of a dual-rail register. While KO is 1 it passes D to an inner node, and Q shows the spacer that S0 (all-zero) or NSL = 0 (all-one) forces, or D when neither sleep is asserted. When the sleep is released Q shows the captured value, and when KO falls (NKO rises) the rail holds it, whatever D does. KO = 0 with one sleep asserted is legal: Q shows that spacer and the stored value is lost. S0 = 1 with NSL = 0 is illegal, and NKO must be the complement of KO. mtdreg2_x1 is one dual-rail bit: two rails on the same S0, NSL, KO and NKO, drawn as mirror images, so you can also build a bit from two mtdreg_x1.

| S0 | NSL | KO | NKO | Q |
|---|---|---|---|---|
| 1 | 1 | 1 | 0 | 0, and the rail takes D |
| 0 | 0 | 1 | 0 | 1, and the rail takes D |
| 0 | 1 | 1 | 0 | D |
| 0 | 1 | 0 | 1 | the value D had when KO fell |
| 1 | 1 | 0 | 1 | 0, and the stored value is lost |
| 0 | 0 | 0 | 1 | 1, and the stored value is lost |

The release is timed in Liberty: S0 must fall (or NSL rise) at least the stated time before KO falls (or NKO rises), as a non-sequential setup on S0 against KO and on NSL against NKO, characterised with max_capacitance (30 fF) on Q. At 1.08 V and -40 C, which no Liberty file covers, a release timed by the typical or the slow constraint loses the captured value. tests/test_release_sta.py shows OpenSTA passing the order in which KO follows the sleep through a delay gate, and failing the reverse. The 12 devices of the rail live once in cells/parts/rail.py, and both register cells take them from there. The areas below are outline areas, as `signoff run` reports them in the CI run of commit a36bca7 (for sg13g2_dlhq_1, its outline in the kit's LEF), and the device counts are those that the same run's LVS matched.

| register bit | sites | width | area | devices in LVS | pins |
|---|---|---|---|---|---|
| mtdreg2_x1 | 54 | 25.92 um | 97.98 um2 | 40 | D0 D1 KO NKO S0 NSL Q0 Q1 |
| two mtdreg_x1 | 34 | 16.32 um | 61.69 um2 | 24 (12 each) | D KO NKO S0 NSL Q, each |
| two sg13g2_dlhq_1 | 34 | 16.32 um | 61.69 um2 | 36 (18 each, in the kit's netlist) | D GATE Q, each |

mtdreg_x1 is as wide as the kit's latch sg13g2_dlhq_1. mtdreg2_x1 is wider, because its shared controls pass each rail's Q and X through poly jumpers, and it keeps an inner node for each stack finger, so LVS finds 40 devices where the schematic has 24. Both stand as open items in signoff/pending (the cell template guide, section Registers, gives the layout and why no 34-site drawing has been found). Until then, a bit built from two mtdreg_x1 on one set of controls is the smaller choice.

While S is 1, the output of a gate with the s suffix is 0. These gates have no hysteresis, because the sleep resets them.

## Where things live

| folder | contents |
|---|---|
| cdl/ | netlists of the cells (committed) |
| lef/ | abstracts for place and route (committed) |
| verilog/ | functional models of the cells with path delays (committed) |
| lib/ | Liberty at typ_1p20V_25C and slow_1p08V_125C (committed) |
| doc/ | the cell template guide, the register rail study (mtdreg.md) and the design review findings |
| doc/datasheets/ | one-page datasheets, once characterisation is built |
| build/ | everything the flow builds, including layouts, extracted netlists and sign-off reports |
| rules/sg13g2.toml | the kit's design rules that the generator draws from |
| cells/ | one generator source for each cell |
| sizing/ | the committed device sizes of each cell |
| models/ | the Verilog function of each cell |
| umdril/ | the flow: generator, characteriser, Liberty and Verilog writers, and the cycle bench |
| block/ | the routed block: netlist, constraints, OpenROAD-flow-scripts configuration and its scripts |
| tests/ | pytest tests, with test inputs in tests/cases/ and fault patches in tests/faults/ |

The committed views in cdl/, lef/, lib/ and verilog/ are copies of the ones under build/. After you change a cell, run `make update` to copy them over, and commit the result. Sign-off compares the committed views with the ones just built.

## Building the library

Two commands set up a fresh machine and build everything.

```
make
make test
```

`make` installs the Python packages that the flow and the tests import (klayout, numpy and pytest) into the Python that the Makefile uses, then draws every cell from the committed sizing, checks that the router reaches every pin of every cell at every placement, extracts the layouts, characterises them, writes the Verilog views and places and routes the block. The drawn layouts go to build/gds/, the netlists to build/cdl/, the abstracts to build/lef/, the extracted netlists to build/extracted/, the Liberty files to build/lib/, the Verilog views to build/verilog/ and the routed block to build/block/. The start sizing is drawn beside the final one under build/start/. `make test` does the same, then runs pytest and `signoff run signoff/umdril.toml`. It fails when either of them fails. `.ci/run` runs `make test` from an empty home folder and prints signoff/pending at the end. Both commands need the tools listed under Tools you need, with `PDK_ROOT` set to the folder that holds ihp-sg13g2 and `FLOW_HOME` to the flow folder of OpenROAD-flow-scripts.

You can also run the steps one at a time.

| command | what it does |
|---|---|
| `make install` | installs klayout, numpy and pytest. The flow itself runs from the checkout as `python3 -m umdril` |
| `make layouts` | draws every cell into build/ |
| `make pin-access` | draws, then runs OpenROAD's pin access on every cell at every placement (section Pin access) into build/pin_access/ |
| `make extract` | draws, then extracts the final and the start sizing |
| `make liberty` | characterises every extracted cell at every corner of the specification into build/lib/ |
| `make views` | writes build/verilog/ from models/, with path delays from the typical Liberty |
| `make block` | places and routes the block from the views in build/ into build/block/ |
| `make block-mux2` | routes the same block with sg13g2_mux2_1 in place of th22_x1 into build/block_mux2/, for comparison. It is not part of `make` |
| `make study` | runs the register rail study into build/study/ (about 2 minutes on 3 cores). It reads build/extracted/ and build/lib/, and is not part of `make` |
| `make update` | draws, extracts, characterises, writes the views and copies them into cdl/, lef/, lib/ and verilog/ |
| `make signoff` | runs `signoff run signoff/umdril.toml` |
| `make clean` | removes build/ |

`make size` is not built yet. It says so and fails, so that no step claims a view it does not make.

## Pin access

A cell routes only if the detailed router finds an access pattern for it wherever the placer puts it. `make pin-access` (`python3 -m umdril.pin_access`) places each cell alone, in a design of its own, at every column offset of the 0.48 um site against the router's 0.42 um Metal2 tracks (7 offsets), in every row offset against the 0.48 um horizontal tracks (8 rows), and in every orientation that a row allows (N and FN in N rows, FS and S in FS rows): 112 placements for each cell. The tracks are the platform's own, read from `$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl`, and OpenROAD's `pin_access` runs on Metal2 to Metal5 with every core, one cell at a time. Any placement without a valid access pattern (DRT-0087 or DRT-0085) fails the step, and so does a run that stops for another reason, a pin with no access point, a log line that can't be read or a count of unique instances that differs from the placements. The only warning allowed is DRT-0349, with which the router skips the tech LEF's LEF58 enclosure rules of the cut layers; signoff's routed check runs the kit's DRC on the routed block behind it. build/pin_access/report.txt gives each cell, orientation and offset.

| cell | placements that pass | run |
|---|---|---|
| th22_x1 | 112 of 112 | `make pin-access` in the CI run of commit a36bca7 |
| mtdreg_x1 | 112 of 112 | the same run |
| mtdreg2_x1 | 112 of 112 | the same run |
| mtdreg_x1 as drawn up to commit 1e84982 | 48 of 112 | `python3 -m umdril.pin_access` on that commit's lef/mtdreg_x1.lef (now tests/cases/mtdreg_x1_stacked_ko.lef), 2026-12-23 |

mtdreg_x1 up to commit 1e84982 had its KO and NKO pins on the same two columns, one router row apart, and failed at the offsets 0, 0.12, 0.18 and 0.36 um in N and FS rows and at 0.06, 0.12, 0.24 and 0.30 um in FN and S. In a block, the detailed router then stops in pin access. tests/test_pin_access.py keeps that abstract as a case that must fail.

## Characterisation

`make liberty` characterises each cell from build/extracted/CELL.spice, the netlist that `signoff extract` writes and that signoff simulates again, at each corner to which signoff/umdril.toml gives a `lib`: typ_1p20V_25C and slow_1p08V_125C. Each Liberty file holds at its own corner only. The slow corner is not the slowest case of the registers, because at 1.08 V and -40 C (ss models) their release and their delays from KO and D are slower than the slow_1p08V_125C file states. The benches run only at the three corners of the specification, so none of them covers that case. The specification also names fast_1p32V_m40C, at which the benches run but no Liberty is written yet. A trial characterisation at that corner stopped at the leakage operating point of th22_x1 in the hold state A = 0, B = 1, where Y settled at 1.32 V instead of the held 0, so the operating point found the other stable state (signoff/pending, plan:part:fast_corner). The tables of each cell and corner come from one ngspice process with one thread, and each search of a cell's constraints is a job of its own. As many jobs run at once as `nproc` allows, the tables first. The arcs, the states that lead to them and the side states all come from the cell's function in cells/CELL.py, so no cell needs code of its own.

A cell's TEMPLATE names how it is characterised. A gate (the default, th22_x1) runs one transient for each input transition of the index, with a copy of the cell for every related pin and every load, each on its own supply. A register (mtdreg_x1 and mtdreg2_x1) has many more states, so it runs lean. For each related pin and transition, one transient walks the edges that move an output, with a copy at every load, and another walks the edges that move none, at the lightest load only. States that differ only in inputs and nodes that cannot reach any output of the related pin share one edge, so D0 of mtdreg2_x1 is walked from the states of its own rail. th22_x1 keeps the gate template, so its tables stay as they were first characterised.

| item | method |
|---|---|
| input transition index | the kit's, 0.0186 to 2.5074 ns |
| load index | gates: the kit's, 0.001 to 0.3 pF, with the 10 fF reference load added. Registers: 0.001, 0.002, 0.01 and 0.03 pF, so Q's max_capacitance is the 0.03 pF register load |
| input edge | a straight ramp, whose 20% to 80% time is the index value. An input named in COMPLEMENTS (NKO) switches with its own pin (KO) in every event, in the opposite direction, and is never flipped alone |
| delay and slew | 50% of the input to 50% of the output, and 20% to 80% of the output |
| side states | every reachable state in which the edge moves the output, over the inputs that can reach that output. Where an edge has more than one, each gets a table under `when`, and the table with no condition holds the slowest |
| timing type | `rising_edge` (or `falling_edge`) for a pin that other pins are set up and held against and whose one edge alone moves the output, as KO to Q, like the kit's latch GATE to Q. Every other arc is `combinational` |
| state | a `statetable` group, read by OpenSTA, Yosys and signoff |
| output internal power | energy from the cell's supply over the event, less the standing leakage and the C V² of each rising output's load, so rise plus fall is the energy beyond C V². An edge that moves two outputs (S0 on both rails of mtdreg2_x1) shares it equally between them |
| input internal power | the mean supply energy of the input's edges that move no output |
| pin capacitance | charge from the input's source over the swing, at 96.6 ps and the lightest load |
| leakage | the supply's power at the operating point of every reachable state, and their mean as cell_leakage_power |

A register's CONSTRAINTS list its constraint tables. Each is found by bisection on the kit's 4 by 4 constraint index (0.0186, 0.51636, 1.263 and 2.5074 ns of constrained and related transition, as the kit's sg13g2_dlhq_1 has it). The gap runs from 50% of one edge to 50% of the other. One run at the top of each bracket comes first and must work, then 12 bisection steps follow, each one ngspice process that runs every grid point of the search. The state that each search starts from is the reachable state in which the order of the two edges decides the most outputs. The two rails of mtdreg2_x1 share one copy of the cell in a setup or hold search, since each decides only its own output.

| constraint | Liberty | load | the stated value is the least gap at which |
|---|---|---|---|
| setup of D | `setup_falling` on KO, rise and fall constraint | lightest | Q takes the new value no more than 10% later than when KO falls far behind |
| hold of D | `hold_falling` on KO, rise and fall constraint | lightest | Q keeps its value and moves by no more than 10% of the swing |
| release of S0 | `non_seq_setup_falling` on KO, fall constraint | max_capacitance | a 1 captured during an all-zero sleep reaches Q, divided by √0.7 |
| release of NSL | `non_seq_setup_rising` on NKO, rise constraint | max_capacitance | a 0 captured during an all-one sleep reaches Q, divided by √0.7 |

Setup and hold follow the way that signoff's arcs check judges them: the cell must work at the stated value and be disturbed 30% short of it, at the lightest load of the delay tables. The releases are not simulated by signoff, and the tables bench checks them instead: the captured value must reach Q at the stated lead, and must be lost with the lead moved toward failure by 30% of its magnitude or 5 ps, whichever is more. Dividing a positive least lead that stores by √0.7 (about 1.2) puts it midway, in ratio, between the stated value and 70% of it. A negative lead, where a slow KO lets S0 or NSL move after KO's 50% point, is divided by √1.3, so that 30% past it loses the value. Each value must lie between the two ends of its bracket, or the step stops.

Before a value is taken, every output is checked to have settled within 5% of the rail that the function gives, at the end of every event. An output that has not settled, an ngspice error, or a measure that does not trigger stops the step, and no Liberty file is written. The Verilog views take their path delays from the typical Liberty at 96.6 ps and 10 fF, and a register's `$setuphold` of D against the falling KO from its setup and hold tables at 96.6 ps on both pins.

In the CI run of commit 6b865a9 on 8 cores, characterisation of th22_x1 took 51 s for both corners together, one process for each. In that run signoff's arcs check passed all 34 items it simulated, and the largest delay or slew error was 0.4% (typical corner) and 0.3% (slow corner), against the 5% or 2 ps allowed.

In the CI run of commit d290267 on 8 cores, characterisation of th22_x1, mtdreg_x1 and mtdreg2_x1 took 213 s, most of it the tables of mtdreg2_x1. signoff's arcs check passed 311 of its 312 items. The largest delay or slew error of the registers was 2.75% (1.49 ps, typical corner) and 2.65% (2.15 ps, slow corner), both on Q of mtdreg_x1 falling as NSL rises with KO high. Every setup and hold passed: the cell works at the stated value and is disturbed 30% short of it. The one miss is the rise plus fall power of S0 itself on mtdreg2_x1 at the slow corner, 1.39 fJ in the table against 0.42 to 0.47 fJ in signoff's run; it stands in signoff/pending.

## Cycle bench

The cycle bench (`python3 -m umdril.cycle CELL`) measures a cell's truth-table rows, its delay and its energy per DATA-NULL cycle. signoff runs it as the bench CELL_cycle at every corner of the specification, on the extracted netlist. It runs a quiet lead-in phase, four DATA-NULL cycles (DATA0 and DATA1 after each kind of spacer) and a quiet tail. Each phase lasts 2 ns and the time step is at most 5 ps. DATA0 is the output event reached through input A (A switches last), and DATA1 the same event reached through the cell's last input. CYCLE in cells/CELL.py gives the order of the inputs.

Each input is driven by the kit's sg13g2_buf_1 on a supply of its own, with a trim capacitor that is set inside the same ngspice run so that the mean of the rising and falling 20% to 80% transitions at the pin is 96.6 ps. A twin buffer with the same trim capacitor and no cell runs beside it, and its energy is taken off, so the energy added to the cell's is what its inputs draw. Every output carries 10 fF.

| figure | meaning |
|---|---|
| rows_failed | rows of the cell's function not shown within 10% of a rail at the end of a settled interval, or never visited |
| delay_ps | the worst delay, from 50% of the input edge that the function says moves the output to 50% of the output |
| energy_fj | the mean energy per cycle from VDD and the input drivers, by `.meas` integration over the four cycles |
| energy0_fj, energy1_fj | the same for the DATA0 and DATA1 cycles |
| gap_pct | the largest DATA0-DATA1 difference, over the whole cycle and over each DATA and spacer phase, over energy_fj |
| numpy_pct | the difference between the `.meas` energy and a numpy integration of the saved supply currents, over a window found from the input crossings in the waveform |

### Register benches

mtdreg_x1_cycle and mtdreg2_x1_cycle drive a dual-rail bit: mtdreg2_x1 alone, or two mtdreg_x1 on the same S0, NSL, KO and NKO, one on each rail. DATA0 asserts D0 and DATA1 asserts D1. Each phase moves three inputs, at 0.1, 0.7 and 1.3 ns into the phase.

| phase | 0.1 ns | 0.7 ns | 1.3 ns |
|---|---|---|---|
| DATA | D0 or D1 takes the DATA value while the sleep holds Q at the spacer | the sleep is released (S0 falls, or NSL rises) and Q shows the captured value | KO falls and NKO rises |
| spacer | D goes to the next spacer while KO is 0 | the next sleep is asserted (NSL falls for all-one, S0 rises for all-zero) | KO rises and NKO falls |

Spacers alternate as for every cell, so each rail captures a 1 during an all-zero sleep and a 0 during an all-one sleep, and meets the all-one-spacer row, in which D rises while Q holds 0 with KO at 0. rows_failed counts the rows of the rail's table (cells/parts/rail.py) that either rail misses or never shows, and every other settled state in which a Q misses its rail. The outputs of each settled interval are read as the next input leaves its rail (5% of the swing). S0 and NSL load both rails' output stages, so they are driven by sg13g2_buf_2, which still reaches 96.6 ps at the slow corner. The other pins keep sg13g2_buf_1.

The register benches print one more figure, fight_fj_per_ns. While a sleep holds Q at the value opposite to D and KO is 1, the write path fights the keeper. The bench takes the mean supply power of the cell from 0.25 ns after D crosses 50% until the release leaves its rail, less the mean power of the same sleep with D agreeing (the quiet end of each spacer phase), and prints the larger of the two kinds of sleep. In fJ per ns it equals µW. The fight lasts about 0.6 ns in each DATA phase, so it is part of energy_fj.

The figures below come from the command line on commit a9e1d16, at 10 fF on each Q. The kit's latch sg13g2_dlhq_1 runs on the same stimulus as a bit of two latches with GATE on KO (`python3 -m umdril.cycle sg13g2_dlhq_1 --netlist build/extracted/sg13g2_dlhq_1.spice --corner typ_1p20V_25C --folder build/runs/dlhq` after `signoff extract signoff/umdril.toml sg13g2_dlhq_1`). It has no sleep, so its Q follows D while KO is 1 and shows no spacer, and its delay is from D or GATE to Q where the registers' is from the sleeps to Q.

| figure | mtdreg2_x1 | two mtdreg_x1 | two sg13g2_dlhq_1 | limit |
|---|---|---|---|---|
| rows_failed, every corner | 0 | 0 | 0 | 0 |
| delay_ps, typical | 106.7 | 105.6 | 244.1 | at most 240 |
| energy_fj, typical | 144.6 | 126.8 | 102.3 | |
| gap_pct, typical | 0.72 | 1.08 | 1.00 | at most 2 |
| numpy_pct, typical | 0.026 | 0.018 | 0.022 | at most 1 |
| fight, typical, all-one (all-zero) sleep, fJ per ns | 79.5 (23.1) | 79.7 (23.5) | | |
| delay_ps, slow (1.08 V, 125 C) | 155.3 | 152.1 | 371.4 | |
| energy_fj, slow | 105.9 | 90.8 | 82.5 | |
| fight, slow, all-one (all-zero) sleep | 38.3 (7.4) | 36.7 (10.7) | | |
| delay_ps, fast (1.32 V, -40 C) | 75.6 | 74.9 | 164.5 | |
| energy_fj, fast | 198.2 | 177.4 | 126.6 | |
| fight, fast, all-one (all-zero) sleep | 149.3 (43.3) | 149.9 (43.4) | | |

The fight is most of the difference from the kit's latch. At the typical corner it costs about (79.5 + 23.1) / 2 × 0.6 ≈ 31 fJ of each cycle, and at the fast corner about 58 fJ. mtdreg2_x1 draws 18 fJ more than two mtdreg_x1, because its 54-site layout carries longer wires, on S0 and NSL among others (13.4 and 15.2 fF of pin capacitance in the slow Liberty, against 9.7 and 10.8 fF for two mtdreg_x1). The register rail study gives the rail's margins, the fight and retention.

### Kit cells

You can run a kit cell through the same bench by giving its function, for example `python3 -m umdril.cycle sg13g2_and2_1 --function X=A*B --cycle data0=B,A --cycle data1=A,B --netlist build/extracted/sg13g2_and2_1.spice --corner typ_1p20V_25C --folder build/runs/and2`. `signoff extract signoff/umdril.toml sg13g2_and2_1` writes that netlist.

The th22_x1 figures below come from `signoff run` in the CI run of commit 29bba73, at the typical corner (1.2 V, 25 C) and 10 fF. The sg13g2_and2_1 figures come from the same bench, run from the command line above on commit 6b865a9.

| figure | th22_x1 | limit | sg13g2_and2_1 |
|---|---|---|---|
| delay_ps | 141.1 | at most 150 | 130.6 |
| energy_fj | 31.52 | | 16.76 |
| gap_pct | 0.28 | at most 2 | 3.74 |
| numpy_pct | 0.012 | at most 1 | 0.003 |

At the slow corner (1.08 V, 125 C) the same run gives 208.5 ps, 25.34 fJ, a gap of 0.34% and numpy_pct 0.013. Before its stacks were balanced, th22_x1 had B next to the output node in both fingers of each stack, and its gap was 9.31% at the typical corner (CI run of commit 6b865a9). In that run the rising edges of sg13g2_buf_1 reach the pins at 103 to 117 ps and the falling edges at 79 to 86 ps, so delay_ps reads up to 8% above the Liberty table at a straight 96.6 ps ramp (141.1 ps against 130.8 ps for B rising, in tests/test_bench_liberty.py).

## Tables bench

The tables bench (`python3 -m umdril.tables`, run by signoff as `tables` at every corner) drives mtdreg2_x1 the way a pipeline stage does and reproduces Tables 2 and 4 of Side-Channel-Proof Circuit Design for Hardware Security (Sections 1.1 and 1.2). Four mtdreg2_x1 share S0, NSL, KO and NKO, the load of a 4-bit stage, and the first of them is judged. Each control is driven by sg13g2_buf_4 and each D by sg13g2_buf_1 from ideal sources, and every Q carries the max_capacitance that the typical Liberty states for Q (30 fF). Each of the four cycles asserts a sleep and raises KO 300 ps later, brings DATA in while the sleep holds Q, releases the sleep with KO falling 300 ps later, and moves D to the next spacer with KO at 0. Outputs are judged 1 ns after the edge that last moved them.

| figure | meaning |
|---|---|
| t2_failed | rows of Table 2 (s0, s1, nsl against the outputs) not reproduced |
| t4_failed | rows of Table 4 (ko, s0, s1 against the outputs) not reproduced |
| spacer_hold_failed | rails whose Q leaves 10% of VSS when D rises to the all-one spacer with KO at 0 |
| release_failed | values captured during a sleep (a 1 in an all-zero sleep, a 0 in an all-one sleep, on each rail) that do not reach Q after the release |
| glitch_pct | the largest excursion of a held Q, in % of the supply |
| hold_droop_pct | the droop of a held Q over 10 us with D at the opposite spacer |
| q_max_capacitance_ff | the max_capacitance of Q in the typical Liberty, the load used above |
| constraint_failed | releases that do not store when KO (or NKO) follows the sleep by the Liberty's release constraint of that corner, or still store with the lead moved toward failure by 30% of its magnitude or 5 ps, whichever is more. The constraint is interpolated at the transitions that the drivers give at the pins, and KO and NKO are timed from the drivers' measured delays to within 0.5 ps |

A corner with no Liberty file has no release constraint, so the bench prints every figure but constraint_failed there and says why, and signoff fails that row. The fast corner has no Liberty yet, so the row stands in signoff/pending.

In `signoff run` on the tree committed as 2d3c04e, every row of Tables 2 and 4, the all-one-spacer row and every release passed at all three corners. glitch_pct was 1.90% (typical), 1.76% (slow) and 2.10% (fast), hold_droop_pct at most 0.009%, and constraint_failed 0 at the typical and slow corners. There the constraint was looked up at 52 to 113 ps on S0 and NSL and 28 to 57 ps on KO and NKO, and stated -75.5 ps (S0) and 83.2 ps (NSL) at the typical corner. The register rail study, section How much lead KO needs, shows that at 96.6 ps on both pins the S0 constraint, interpolated between the 18.6 ps and 516 ps index points, loses a 1 captured during an all-zero sleep, so take the S0 lead from that study until the constraint index is refined. tests/test_tables.py runs the bench on the schematic netlist, where every row passes and constraint_failed is 4 of 4, because the extracted wiring of mtdreg2_x1 (X0 coupled to S0, NSL and Q0) shortens the lead that it needs.

Rows that need spgen_x1 (t3_failed, kor_lag_ps, kor_margin_pct) are not printed yet and stand in signoff/pending.

## Routed block

The routed block shows that the library's row cells abut the kit's cells, that the router reaches their pins in a dense block, and that the result passes DRC and LVS. block/umdril_block.v is a 4-bit dual-rail register stage inside a completion tree of 15 th22_x1. Sixteen input ports drive the tree's eight leaves through sg13g2_buf_1. The eight leaf outputs are the rails of a 4-bit word, which four mtdreg2_x1 register as the first rank, and eight mtdreg_x1, one for each rail, register again as the second rank. Each bit's two rails then join in a th22_x1, and the tree joins the four bits at its root, which reaches the output port `done` through another sg13g2_buf_1. Each rank takes its own S0, NSL, KO and NKO from input ports through sg13g2_buf_1. The block shows placement, routing, DRC and LVS at 70% utilisation; its ranks are not driven as a working pipeline. Every row cell of the library belongs in the block, so each new row cell is added to the netlist with the cell itself.

`make block` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with the LEF, typical Liberty and GDS that build/ holds at the time, so a redrawn cell is routed as soon as `make layouts` and `make liberty` have run. The netlist is placed as written. Synthesis is skipped, the steps that buffer ports, remove buffers, repair timing and insert antenna diodes are switched off, and every net is marked dont_touch. After the run, block/figures.py checks that the final database holds exactly the netlist's instances plus fill cells, and writes the cell count, areas, utilisation and wire length per layer to build/block/figures.txt. The flow starts in an empty build/block/ and logs to build/block/flow.log. Its results are renamed to build/block/6_final.odb and 6_final.gds only after that check passes.

| setting | value |
|---|---|
| routing layers | Metal2 to Metal5 |
| floorplan | 70% utilisation (`make block CORE_UTILIZATION=55` gives another), square core, with the core's corner on the site and row grid |
| power | a TopMetal1 and TopMetal2 ring around the core, tied to the Metal1 rails at their ends (block/pdn.tcl) |
| constraints | a 10 ns virtual clock on every port (block/umdril_block.sdc) |
| fill | sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4 and sg13g2_fill_8 |
| seed and cores | OR_SEED 1, and NUM_CORES from `nproc` unless you give it, as in `make block NUM_CORES=4` |

The platform's own power grid adds TopMetal1 straps on a 75.6 um pitch, which need a core of about 100 um, so the block has a grid of its own. The kit's decap cells break M1.b, so only plain fill cells are used.

signoff's routed check reads the two results through `[routed]` in signoff/umdril.toml and runs the kit's DRC and LVS on the block. To run it alone, use `signoff run signoff/umdril.toml --only routed -v`. The routed block report in runs/ gives the figures of the block at 70% and 55% utilisation, those of the earlier blocks beside the same tree built of sg13g2_mux2_1, and explains the Via1 markers that the earlier th22_x1, wired in horizontal Metal2, caused.

## Tools you need

| tool | used for |
|---|---|
| `signoff` | the machine's sign-off command, which judges the drawn cells and runs extraction and the benches |
| ngspice | characterisation and the benches, with the kit's compiled device models |
| OpenSTA (`sta`) and Yosys | reading the Liberty files in signoff's liberty check and in tests/test_liberty.py, and timing the release order in tests/test_release_sta.py |
| Magic | parasitic extraction through `signoff extract` |
| OpenROAD-flow-scripts | placing and routing the block, with OpenROAD and KLayout, and the router's tracks for the pin access check. Set `FLOW_HOME` to its flow folder |
| OpenROAD (`openroad`) | the pin access check |
| netgen | netlist comparison during sign-off |
| KLayout | the kit's DRC decks, and the `klayout` Python module that draws the cells |
| IHP SG13G2 kit | installed as ihp-sg13g2 under `$PDK_ROOT` |

The Python dependencies are klayout and numpy, with pytest for the tests. scipy is needed only by the sizing loop, which is not built yet. It is listed as the package's `size` extra, and `make` and `make test` leave it out.

Only a last line of `SIGNOFF PASS` means that the library is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands as an open item in signoff/pending, and the command still exits 0. `SIGNOFF FAIL` exits 1.

## Open items

signoff/pending lists what is not met yet, one row for each item with its reason. Until a cell, bench or fault is built, its rows fail and stay on this list, so the list names everything that is still to come. Sign-off still runs and prints every item on it. When an item passes, remove its row, because sign-off rejects a row under which nothing fails.

## The specification

signoff/umdril.toml is the sign-off configuration. It includes signoff/umdril.limits.toml, the specification, which holds the corners and one row for each figure and cell. That file is a locked copy of the team's specification, and you never edit it. `signoff lock` tells you whether your copy still matches. If you think a limit is wrong, raise it with the team rather than changing the file, and keep paths and lists that follow the implementation in signoff/umdril.toml.
