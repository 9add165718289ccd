# Cell template

Every Umdril cell is drawn on the same template, so that it abuts the kit's own cells on either side and in flipped rows. The template is written once, in umdril/template.py, and the generator takes every other number from the rule table rules/sg13g2.toml. The values below follow the kit's cells (sg13g2_and2_1 and its neighbours in the standard-cell GDS), so a row can mix Umdril and kit cells without a gap.

## Outline

| item | value | reason |
|---|---|---|
| height | 3.78 um | the kit's row |
| width | a whole number of 0.48 um sites | the kit's CoreSite. The generator rounds the width up and refuses any other |
| origin | lower left corner | as the kit's LEF |
| boundary | prBoundary (189/4) equal to the LEF size | the kit's abutment box |

## Supplies and taps

| item | value | reason |
|---|---|---|
| VSS rail | Metal1 from y = -0.22 to 0.22 um, full width | the kit's rail, so rails join across the cell edge |
| VDD rail | Metal1 from y = 3.56 to 4.00 um, full width | as above |
| substrate tap | Activ from y = -0.15 to 0.15 um, full width, in pSD from -0.18 to 0.18 um | every cell ties its own substrate, so no tap cell is needed |
| well tap | Activ from y = 3.63 to 3.93 um, full width, in NWell | every cell ties its own well |
| tap contacts | one Cont on each tap at x = 0.24 um + k x 0.48 um | one contact on every site, as in the kit |

## Wells and implants

| item | value | reason |
|---|---|---|
| NWell | y from 1.75 to 4.17 um, 0.24 um past each side | the kit's NWell, so wells of abutted cells merge. It keeps NW.c to the PMOS row, NW.d to the NMOS row and NW.e around the well tap |
| pSD over the PMOS row | y from 1.76 to 3.60 um, 0.07 um past each side | the kit's pSD. Its lower edge keeps pSD.i around the PMOS gates, and its upper edge keeps pSD.d1 from the well tap |
| pSD over the substrate tap | y from -0.18 to 0.18 um, 0.07 um past each side | pSD.c1 around the tap |

Because pSD stops 0.07 um past the cell edge, PMOS diffusion starts at least 0.11 um inside the cell, so pSD.c holds at the edge. NMOS diffusion keeps half of Act.b from the edge.

## Device rows

| item | value |
|---|---|
| NMOS row | diffusion hangs from y = 1.22 um, down to 0.36 um at most |
| PMOS row | diffusion stands on y = 2.14 um, up to 3.42 um at most |
| gap | 0.92 um between the rows, for gate contacts on two tracks |

A device's width sets only the height of its diffusion, measured from the gap between the rows, so every sizing uses the same columns and wires. A device wider than its row is drawn as fingers, and each finger of a series stack has its own inner node in the CDL. Where diffusion heights differ, the step keeps Gat.d from the narrower gate, and a contact below the narrower gate's diffusion keeps Cnt.c inside the step.

A series stack drawn as fingers takes its gates in reverse order in every second finger, so that each input sits once next to the output node and once next to the supply. Without this, the input next to the output charges that finger's inner node on every cycle in which it arrives last, and the two DATA values of a dual-rail cycle draw different energy (9.3% at the typical corner on th22_x1 before the rule, in the cycle bench of the CI run at commit 97a4ade). A stack with one data input, such as each write path of the register rail, keeps one order in every finger (KEEP_ORDER in the cell description), and its fingers may share their inner node.

## Tracks

Every contact and every horizontal wire sits on one of seven Metal1 tracks, so that wires on neighbouring tracks keep M1.b and a gate contact keeps Cnt.e from both rows.

| track | y (um) | holds |
|---|---|---|
| T1 | 0.73 | NMOS contacts, wires over the NMOS row |
| T2 | 1.07 | NMOS contacts (also on a 0.30 um device), wires |
| G1 | 1.44 | gate contacts, wires |
| G2 | 1.92 | gate contacts, wires |
| P1 | 2.29 | PMOS contacts (also on a 0.30 um device), wires |
| P2 | 2.63 | PMOS contacts, wires |
| P3 | 2.97 | PMOS contacts, wires |

G1 and G2 lie on the router's Metal1 tracks (a multiple of 0.48 um), so a pin wire on either is easy to reach. Their poly pads are 0.18 um apart, so gates on the two tracks can have contacts side by side.

## Wiring and pins

Cells are wired in poly and Metal1, as the kit's are. A cell's description names its wires as paths through points such as `r3.T2` (region 3, track T2) or `c4>.G2` (column 4's gate contact on G2, with its pad on the column's right). Each step of a path keeps either its item or its track. A region gets a contact wherever its own net's metal crosses a track that its diffusion can hold. Neighbouring gates of one net can be joined by a poly bar across the gap at a gate track's height, under any Metal1. A column may hold an NMOS and a PMOS on two nets: its poly is then cut between the gate tracks, the NMOS gate takes its contact on G1 and the PMOS gate on G2. Supply wires run straight into the rails.

Metal2 is used only where a cell can't be wired otherwise. It runs vertically, centred on the kit's 0.48 um Metal2 tracks, and keeps M2.b plus half of M2.a from every pin's access column (an x of the router's 0.42 um Metal2 tracks that crosses the pin), so that a router wire fits on that column. A Via1's Metal1 pad (0.29 by 0.21 um) is taller than a track wire, so it fits only where the neighbouring tracks are free at that place, and the generator's spacing check refuses it elsewhere. Every Via1 and Metal2 shape is an obstruction in the LEF. The reason is the router: it places its own Via1 on a pin and can't see a cut that the LEF leaves out, and a horizontal Metal2 strap blocks every vertical Metal2 track that it crosses, so a cell wired in horizontal Metal2 pushes its neighbours' wiring up to Metal4.

Signal pins are Metal1 only, and the pin is all of its net's Metal1, labelled on the Metal1 pin (8/2) and text (8/25) purposes in the top cell. Each pin covers at least two crossings of the router's tracks (Metal2 at a multiple of 0.42 um, Metal1 at a multiple of 0.48 um). Shapes keep half of their layer's spacing from the cell's sides, so two abutted cells keep the full spacing.

The generator refuses a description that breaks these rules, with a message that names the net and the place, and writes nothing:

| refused | found |
|---|---|
| Metal2 that runs horizontally | in the description, and again in the drawn shapes |
| Metal2 off its 0.48 um track | in the drawn shapes |
| Metal2 within the clearance of a pin's access column | in the drawn shapes |
| a Via1 or Metal2 shape that is no LEF obstruction, or a pin on another layer than Metal1 | in the LEF text |
| two nets on one track at one place, a step that leaves both its item and its track, a net in two pieces (metal that reaches none of its net's gates and regions among them), a region that needs a contact and has none, a bar between two nets | in the description |
| a pin with fewer than two router crossings, two nets closer than M1.b or Gat.b | in the drawn shapes |

## Density

th22_x1 at its start sizing, with eight fingers and a split keeper in each row, takes 11 sites (5.28 um), against the kit's 11 and 12 sites for sg13g2_mux2_2 and sg13g2_nor4_2 with as many fingers.

## Registers

mtdreg_x1 draws the rail's 12 devices as 22 transistors in 11 gate columns: the output stage (S0, S0, NSL, X, X, NSL), the write paths' data gates (D, D), the keeper (Q) and the write paths' clock gates, whose NMOS takes KO and whose PMOS takes NKO. The two fingers of each stack share their inner node, so LVS merges them and counts the 12 devices of the CDL. The cell is 17 sites wide (8.16 um), as wide as sg13g2_dlhq_1. KO and NKO are pins on G1 and G2 over the same two columns, and NKO runs on over the end region r11, so that the two pins don't depend on one Metal2 column of the router. OpenROAD then finds an access pattern at every column offset, row and orientation of the cell.

mtdreg2_x1 places two rails as mirror images about the VDD and VSS region at its centre: rail 0 on the left with D0 and Q0, rail 1 on the right with D1 and Q1. The generator compacts the right half and draws the left half as its mirror image, with the nets of rail 1 renamed to those of rail 0 (MIRROR in the cell description), so the two rails' wiring capacitance is the same by construction. Its four shared controls must run from the centre to both rails' gates past the Metal1 that joins each rail's Q and X between the rows, which the seven tracks can't hold on their own. Six poly jumpers in each rail carry a control or X under such a run. The stack fingers have inner nodes of their own, because a wiring with shared ones was not found, so LVS matches 40 devices. The cell is 54 sites wide (25.92 um, 97.98 um2), against 61.7 um2 for two sg13g2_dlhq_1.

The specification asks for mtdreg2_x1 in at most 34 sites with 24 devices, and no such drawing has been found in this template. The two rails share S0 and NSL, which gate only the output stage, and KO and NKO, which gate only the write paths. The centre region must be VSS and VDD, so only S0 or NSL can sit beside it and join across it in poly. The other pair must run in Metal1 past a whole stage of both rails. A VSS and VDD region passes at most five nets, because T1 and P3 carry its contacts to the rails, and G1 and G2 also carry every gate contact of the stage. Counted this way, mtdreg_x1's column order mirrored about its VSS and VDD end needs six nets across the supply region between D and the keeper (Q, X, nw, pw, KO and NKO). The other orders that were counted, including the write paths at the centre, the keeper at the centre and KO beside a diffusion break, fail the same count at a supply region or at the X columns. A poly jumper costs about 0.9 um in each rail, and one mirrored pair of jumpers already takes the 15.03 um of the mirrored order past the 16.32 um of 34 sites. Both rows stay open in signoff/pending until a template change (another track, or a rule for short Metal2 inside a cell) is agreed. Until then, two mtdreg_x1 on one set of controls make a 34-site bit in 24 devices.

The mirror gives both rails of mtdreg2_x1 the same wiring. `python3 -m umdril.net_capacitance build/extracted/mtdreg2_x1.spice mtdreg2_x1` sums every extracted capacitor on each rail's nets (a coupling capacitor counts on both of its nets). In the CI run of commit a36bca7 it gave, in fF:

| net | mtdreg2_x1 rail 0 | mtdreg2_x1 rail 1 | mtdreg_x1 |
|---|---|---|---|
| D | 2.013 | 2.013 | 0.739 |
| Q | 2.851 | 2.851 | 2.592 |
| X | 4.441 | 4.441 | 2.404 |
| no | 0.047 (2 nets) | 0.047 (2 nets) | 0.540 |
| po | 0.089 (2 nets) | 0.089 (2 nets) | 0.629 |
| nw | 0.171 (2 nets) | 0.171 (2 nets) | 0.853 |
| pw | 0.263 (2 nets) | 0.263 (2 nets) | 0.825 |

The long jumpered runs make D and X of mtdreg2_x1 heavier than those of mtdreg_x1, and its split inner nodes carry almost no wire. tests/test_net_capacitance.py checks that the capacitors it reads add up to signoff's wiring figure of each register.

| item | rule |
|---|---|
| split column | NMOS and PMOS gates on two nets (KO and NKO). The poly is cut between the gate tracks, the NMOS gate takes its contact on G1 and the PMOS gate on G2, and neighbouring split columns take a bar on each track |
| jumper | a poly strap on G1 or G2 across one region, with a contact at each end (`r5<` and `r5>` in a wire), under a vertical run of another net through that region. Its ends stand M1.b off that run |
| mirror | the description of the left half must be the mirror image of the right half, item by item, or the generator refuses it |

## Checks

The abutment check of `signoff run` places every cell beside sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 in every flip, in rows that share rails, and runs the kit's DRC on the array.

The generator's own access rule (two router track crossings in each pin) holds only at the cell's origin. `make pin-access` checks every placement: it places the cell alone at each of the 7 column offsets of the site against the router's 0.42 um Metal2 tracks, in 8 rows and every orientation, and OpenROAD's pin access must find a pattern at all 112 placements. Two short pins over the same columns on neighbouring router rows (KO on G1 and NKO on G2 in mtdreg_x1 up to commit 1e84982) can leave both with one Metal2 column, and then no pattern exists. Give such pins spans that differ by a track or more.
